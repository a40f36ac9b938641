* Hayslew gain decoder select levels testbench
.include ../circuit/gain_decode.spice

* defaults for a run by hand; the corner sets vdd
.param vdd=1.2 vtap=0.34 t_state=200n

XDUT gain1 gain0 pd sel0 sel6 sel12 pdo pdb vdd 0 gain_decode

* supply and the taps' common mode under the switch channels
VSUPPLY vdd 0 {vdd}
VTAP tap 0 {vtap}

* codes 00, 01, 10 and 11 working, then code 00 in power-down, with 1 ns edges
VG1 gain1 0 pwl(0 0 {2*t_state} 0 {2*t_state+1n} {vdd} {4*t_state} {vdd} {4*t_state+1n} 0)
VG0 gain0 0 pwl(0 0 {t_state} 0 {t_state+1n} {vdd} {2*t_state} {vdd} {2*t_state+1n} 0
+ {3*t_state} 0 {3*t_state+1n} {vdd} {4*t_state} {vdd} {4*t_state+1n} 0)
VPD pd 0 pwl(0 0 {4*t_state} 0 {4*t_state+1n} {vdd})

* sel12 load, the 12 dB switch pair of gain_network
XL12P tap sel12 tap 0 sg13_lv_nmos w=66u l=0.25u ng=6 as=15.84p ad=12.54p ps=90.4u pd=68.4u
XL12N tap sel12 tap 0 sg13_lv_nmos w=66u l=0.25u ng=6 as=15.84p ad=12.54p ps=90.4u pd=68.4u

* sel6 load, the 6 dB switch pair and its shunt switches
XL6P tap sel6 tap 0 sg13_lv_nmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124u pd=104u
XL6N tap sel6 tap 0 sg13_lv_nmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124u pd=104u
XLSH6P 0 sel6 0 0 sg13_lv_nmos w=20u l=0.5u ng=2 as=4.4p ad=3.8p ps=24.4u pd=20.8u
XLSH6N 0 sel6 0 0 sg13_lv_nmos w=20u l=0.5u ng=2 as=4.4p ad=3.8p ps=24.4u pd=20.8u

* sel0 load, the 0 dB switch pair and its shunt switches
XL0P tap sel0 tap 0 sg13_lv_nmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124u pd=104u
XL0N tap sel0 tap 0 sg13_lv_nmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124u pd=104u
XLSH0P 0 sel0 0 0 sg13_lv_nmos w=20u l=0.5u ng=2 as=4.4p ad=3.8p ps=24.4u pd=20.8u
XLSH0N 0 sel0 0 0 sg13_lv_nmos w=20u l=0.5u ng=2 as=4.4p ad=3.8p ps=24.4u pd=20.8u

* pdo load, the pd gates of bias, cmfb, vg_hold and ota
XLPDN 0 pdo 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLSL 0 pdo 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLSW vdd pdo vdd vdd sg13_lv_pmos w=40u l=0.5u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
XLCLAMP 0 pdo 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLPG vdd pdo vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLNC 0 pdo 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLNA 0 pdo 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLX1P 0 pdo 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XLX1N 0 pdo 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* pdb load, the pdb gates of bias, vg_hold and ota
XLSN 0 pdb 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XLSB 0 pdb 0 0 sg13_lv_nmos w=80u l=0.13u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XLPDP vdd pdb vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLNG 0 pdb 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLPU vdd pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLCS 0 pdb 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLPC vdd pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLX2P vdd pdb vdd vdd sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XLX2N vdd pdb vdd vdd sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

.csparam vdd_v={vdd}
.csparam t_state_v={t_state}

.control
save v(sel0) v(sel6) v(sel12) v(pdo) v(pdb)
tran 0.5n 1u 0 0.5n
linearize v(sel0) v(sel6) v(sel12) v(pdo) v(pdb)

* expected levels at each state, in the order of the stimulus
compose want_sel0 values 1 0 0 0 0
compose want_sel6 values 0 1 0 0 0
compose want_sel12 values 0 0 1 1 1
compose want_pdo values 0 0 0 0 1
compose want_pdb values 1 1 1 1 0

let high_drop = 0
let low_level = 0
let wrong_selects = 0
let wrong_pd = 0
let half_mv = 500 * vdd_v
let step = time[1] - time[0]
let state = 0
foreach name 00 01 10 11 pd

  * sample 10 ns before the next edge
  let index = floor(((state + 1) * t_state_v - 10n) / step + 0.5)
  let sel0_mv = 1e3 * v(sel0)[index]
  let sel6_mv = 1e3 * v(sel6)[index]
  let sel12_mv = 1e3 * v(sel12)[index]
  let pdo_mv = 1e3 * v(pdo)[index]
  let pdb_mv = 1e3 * v(pdb)[index]
  echo "sel0_mv_$name = $&sel0_mv"
  echo "sel6_mv_$name = $&sel6_mv"
  echo "sel12_mv_$name = $&sel12_mv"
  echo "pdo_mv_$name = $&pdo_mv"
  echo "pdb_mv_$name = $&pdb_mv"

  * Take distances from the rail as magnitudes, because a settled level can
  * sit a few microvolts beyond it.
  let levels = vector(3)
  let levels[0] = sel0_mv
  let levels[1] = sel6_mv
  let levels[2] = sel12_mv
  let wanted = vector(3)
  let wanted[0] = want_sel0[state]
  let wanted[1] = want_sel6[state]
  let wanted[2] = want_sel12[state]
  let select = 0
  while select < 3
    if wanted[select] = 1
      let drop = abs(1e3 * vdd_v - levels[select])
      if drop > high_drop
        let high_drop = drop
      end
      if levels[select] < half_mv
        let wrong_selects = wrong_selects + 1
      end
    else
      let level = abs(levels[select])
      if level > low_level
        let low_level = level
      end
      if levels[select] > half_mv
        let wrong_selects = wrong_selects + 1
      end
    end
    let select = select + 1
  end
  if (pdo_mv > half_mv) ne want_pdo[state]
    let wrong_pd = wrong_pd + 1
  end
  if (pdb_mv > half_mv) ne want_pdb[state]
    let wrong_pd = wrong_pd + 1
  end
  let state = state + 1
end

echo "select_high_drop_mv = $&high_drop"
echo "select_low_mv = $&low_level"
echo "wrong_selects = $&wrong_selects"
echo "wrong_pd_levels = $&wrong_pd"
.endc
.end
