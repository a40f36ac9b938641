* Hayslew gain network tap ratio testbench
.include ../circuit/gain_network.spice

* defaults for a run by hand; the corner sets vdd
.param vdd=1.2 vcm_in=0.3

* string inputs at the input common mode, string outputs grounded
VINP inp 0 dc {vcm_in} ac 0
VINN inn 0 dc {vcm_in} ac 0
VOUTP outp 0 dc 0 ac 0
VOUTN outn 0 dc 0 ac 0

* selects, one pair on at a time; vgp and vgn float so they read their taps
VSUPPLY vdd 0 {vdd}
VSEL0 sel0 0 0
VSEL6 sel6 0 0
VSEL12 sel12 0 0
XDUT inp inn outp outn vgp vgn sel0 sel6 sel12 0 gain_network

.control
save v(vgp) v(vgn) v(vdd)

* take the select level from the corner's supply
op
setplot const
let vsupply = op1.v(vdd)

* The shunts that codes 00 and 01 switch in hang on the tap, so the tap is read
* twice: once driven from the inputs and once from the outputs. The ratio of
* the two responses is Rf / Rin with the shunt and the switch divided out.
let ratio_p = vector(3)
let ratio_n = vector(3)
let tap = vector(4)
let code = 0
while code < 3
  alter VSEL12 dc = 0
  alter VSEL6 dc = 0
  alter VSEL0 dc = 0
  if code = 0
    alter VSEL12 dc = vsupply
  end
  if code = 1
    alter VSEL6 dc = vsupply
  end
  if code = 2
    alter VSEL0 dc = vsupply
  end

  * drive from the inputs
  alter VINP ac = 1
  alter VINN ac = 1
  alter VOUTP ac = 0
  alter VOUTN ac = 0
  ac lin 1 1k 1k
  let tap[0] = mag(v(vgp))
  let tap[1] = mag(v(vgn))

  * drive from the outputs; vgp sits on the inp string, which ends at outn
  alter VINP ac = 0
  alter VINN ac = 0
  alter VOUTP ac = 1
  alter VOUTN ac = 1
  ac lin 1 1k 1k
  let tap[2] = mag(v(vgp))
  let tap[3] = mag(v(vgn))

  if tap[2] < 1e-6 | tap[3] < 1e-6
    echo "tap_ratio.sp: no response at the tap from the outputs, code $&code"
    quit 1
  end
  let ratio_p[code] = tap[0] / tap[2]
  let ratio_n[code] = tap[1] / tap[3]
  echo "tap_ratio.sp: code $&code read"
  let code = code + 1
end

let g12_p = ratio_p[0]
let g12_n = ratio_n[0]
let g6_p = ratio_p[1]
let g6_n = ratio_n[1]
let g0_p = ratio_p[2]
let g0_n = ratio_n[2]
let err12_p_db = 20 * log10(g12_p / 4)
let err12_n_db = 20 * log10(g12_n / 4)
let err6_p_db = 20 * log10(g6_p / 2)
let err6_n_db = 20 * log10(g6_n / 2)
let err0_p_db = 20 * log10(g0_p)
let err0_n_db = 20 * log10(g0_n)
let errors = vector(4)
let errors[0] = abs(err12_p_db)
let errors[1] = abs(err12_n_db)
let errors[2] = abs(err6_p_db)
let errors[3] = abs(err6_n_db)
let tap_error_db = vecmax(errors)
let gain12_p_db = 20 * log10(g12_p)
let gain12_n_db = 20 * log10(g12_n)
let gain6_p_db = 20 * log10(g6_p)
let gain6_n_db = 20 * log10(g6_n)
let gain0_p_db = 20 * log10(g0_p)
let gain0_n_db = 20 * log10(g0_n)
echo gain12_p_db = $&gain12_p_db
echo gain12_n_db = $&gain12_n_db
echo gain6_p_db = $&gain6_p_db
echo gain6_n_db = $&gain6_n_db
echo gain0_p_db = $&gain0_p_db
echo gain0_n_db = $&gain0_n_db
echo err12_p_db = $&err12_p_db
echo err12_n_db = $&err12_n_db
echo err6_p_db = $&err6_p_db
echo err6_n_db = $&err6_n_db
echo err0_p_db = $&err0_p_db
echo err0_n_db = $&err0_n_db
echo tap_error_db = $&tap_error_db
.endc
.end
