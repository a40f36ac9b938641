v {xschem version=3.4.7 file_version=1.2
* Hayslew channel example
}
G {}
K {}
V {}
S {}
E {}
N -140 -80 -200 -80 {lab=inp}
N -140 -60 -200 -60 {lab=inn}
N -140 -20 -200 -20 {lab=vocm}
N -140 0 -200 0 {lab=iref}
N -140 40 -200 40 {lab=gain1}
N -140 60 -200 60 {lab=gain0}
N -140 80 -200 80 {lab=pd}
N 140 -70 200 -70 {lab=outp}
N 140 -50 200 -50 {lab=outn}
N 0 -130 0 -170 {lab=vdd}
N 0 130 0 170 {lab=vss}
N -600 370 -600 340 {lab=vdd}
N -600 430 -600 460 {lab=vss}
N -480 370 -480 340 {lab=vss}
N -480 430 -480 460 {lab=0}
N -360 370 -360 340 {lab=vocm}
N -360 430 -360 460 {lab=vss}
N -240 370 -240 340 {lab=vss}
N -240 430 -240 460 {lab=iref}
N -120 370 -120 340 {lab=inp}
N -120 430 -120 460 {lab=vss}
N 0 370 0 340 {lab=inn}
N 0 430 0 460 {lab=vss}
N 120 370 120 340 {lab=gain1}
N 120 430 120 460 {lab=vss}
N 240 370 240 340 {lab=gain0}
N 240 430 240 460 {lab=vss}
N 360 370 360 340 {lab=pd}
N 360 430 360 460 {lab=vss}
N 480 370 480 340 {lab=outp}
N 480 430 480 460 {lab=vss}
N 600 370 600 340 {lab=outn}
N 600 430 600 460 {lab=vss}
C {hayslew.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -200 -80 0 0 {name=l_inp_1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -200 -60 0 0 {name=l_inn_2 sig_type=std_logic lab=inn}
C {lab_pin.sym} -200 -20 0 0 {name=l_vocm_3 sig_type=std_logic lab=vocm}
C {lab_pin.sym} -200 0 0 0 {name=l_iref_4 sig_type=std_logic lab=iref}
C {lab_pin.sym} -200 40 0 0 {name=l_gain1_5 sig_type=std_logic lab=gain1}
C {lab_pin.sym} -200 60 0 0 {name=l_gain0_6 sig_type=std_logic lab=gain0}
C {lab_pin.sym} -200 80 0 0 {name=l_pd_7 sig_type=std_logic lab=pd}
C {lab_pin.sym} 200 -70 0 1 {name=l_outp_8 sig_type=std_logic lab=outp}
C {lab_pin.sym} 200 -50 0 1 {name=l_outn_9 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 -170 1 1 {name=l_vdd_10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 170 3 1 {name=l_vss_11 sig_type=std_logic lab=vss}
C {vsource.sym} -600 400 0 0 {name=VDD value=1.2}
C {lab_pin.sym} -600 340 1 1 {name=l_vdd_13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 460 3 1 {name=l_vss_14 sig_type=std_logic lab=vss}
C {vsource.sym} -480 400 0 0 {name=VSS value=0}
C {lab_pin.sym} -480 340 1 1 {name=l_vss_16 sig_type=std_logic lab=vss}
C {gnd.sym} -480 460 0 0 {name=l_gnd lab=0}
C {vsource.sym} -360 400 0 0 {name=VOCM value=0.5}
C {lab_pin.sym} -360 340 1 1 {name=l_vocm_19 sig_type=std_logic lab=vocm}
C {lab_pin.sym} -360 460 3 1 {name=l_vss_20 sig_type=std_logic lab=vss}
C {isource.sym} -240 400 0 0 {name=IREF value=20u}
C {lab_pin.sym} -240 340 1 1 {name=l_vss_22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -240 460 3 1 {name=l_iref_23 sig_type=std_logic lab=iref}
C {vsource.sym} -120 400 0 0 {name=VINP value=0.3}
C {lab_pin.sym} -120 340 1 1 {name=l_inp_25 sig_type=std_logic lab=inp}
C {lab_pin.sym} -120 460 3 1 {name=l_vss_26 sig_type=std_logic lab=vss}
C {vsource.sym} 0 400 0 0 {name=VINN value=0.3}
C {lab_pin.sym} 0 340 1 1 {name=l_inn_28 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 460 3 1 {name=l_vss_29 sig_type=std_logic lab=vss}
C {vsource.sym} 120 400 0 0 {name=VGAIN1 value=0}
C {lab_pin.sym} 120 340 1 1 {name=l_gain1_31 sig_type=std_logic lab=gain1}
C {lab_pin.sym} 120 460 3 1 {name=l_vss_32 sig_type=std_logic lab=vss}
C {vsource.sym} 240 400 0 0 {name=VGAIN0 value=1.2}
C {lab_pin.sym} 240 340 1 1 {name=l_gain0_34 sig_type=std_logic lab=gain0}
C {lab_pin.sym} 240 460 3 1 {name=l_vss_35 sig_type=std_logic lab=vss}
C {vsource.sym} 360 400 0 0 {name=VPD value=0}
C {lab_pin.sym} 360 340 1 1 {name=l_pd_37 sig_type=std_logic lab=pd}
C {lab_pin.sym} 360 460 3 1 {name=l_vss_38 sig_type=std_logic lab=vss}
C {capa.sym} 480 400 0 0 {name=CLP m=1 value=2p}
C {lab_pin.sym} 480 340 1 1 {name=l_outp_40 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 460 3 1 {name=l_vss_41 sig_type=std_logic lab=vss}
C {capa.sym} 600 400 0 0 {name=CLN m=1 value=2p}
C {lab_pin.sym} 600 340 1 1 {name=l_outn_43 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 460 3 1 {name=l_vss_44 sig_type=std_logic lab=vss}
