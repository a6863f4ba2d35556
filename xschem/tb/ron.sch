v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {On-resistance of the four chopper switches at mid-rail} 0 -160 0 0 0.5 0.5 {}
T {xstraight holds phase 1, xcrossed phase 2; 10 mV across each closed switch} 0 -120 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l2 lab=GND}
C {vsource.sym} 100 0 0 0 {name=Vlow value="\{vdd/2 - 5m\}" savecurrent=false}
C {lab_pin.sym} 100 -30 0 0 {name=l3 sig_type=std_logic lab=low}
C {gnd.sym} 100 30 0 0 {name=l4 lab=GND}
C {vsource.sym} 200 0 0 0 {name=Vs1 value="\{vdd/2 + 5m\}" savecurrent=false}
C {lab_pin.sym} 200 -30 0 0 {name=l5 sig_type=std_logic lab=s1}
C {gnd.sym} 200 30 0 0 {name=l6 lab=GND}
C {vsource.sym} 300 0 0 0 {name=Vs2 value="\{vdd/2 + 5m\}" savecurrent=false}
C {lab_pin.sym} 300 -30 0 0 {name=l7 sig_type=std_logic lab=s2}
C {gnd.sym} 300 30 0 0 {name=l8 lab=GND}
C {vsource.sym} 400 0 0 0 {name=Vs3 value="\{vdd/2 + 5m\}" savecurrent=false}
C {lab_pin.sym} 400 -30 0 0 {name=l9 sig_type=std_logic lab=s3}
C {gnd.sym} 400 30 0 0 {name=l10 lab=GND}
C {vsource.sym} 500 0 0 0 {name=Vs4 value="\{vdd/2 + 5m\}" savecurrent=false}
C {lab_pin.sym} 500 -30 0 0 {name=l11 sig_type=std_logic lab=s4}
C {gnd.sym} 500 30 0 0 {name=l12 lab=GND}
C {chopper.sym} 800 0 0 0 {name=xstraight}
C {lab_pin.sym} 780 20 0 0 {name=l13 sig_type=std_logic lab=s1}
C {lab_pin.sym} 780 40 0 0 {name=l14 sig_type=std_logic lab=s2}
C {lab_pin.sym} 780 60 0 0 {name=l15 sig_type=std_logic lab=low}
C {lab_pin.sym} 780 80 0 0 {name=l16 sig_type=std_logic lab=low}
C {lab_pin.sym} 780 100 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 120 0 0 {name=l18 sig_type=std_logic lab=GND}
C {lab_pin.sym} 780 140 0 0 {name=l19 sig_type=std_logic lab=GND}
C {lab_pin.sym} 780 160 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 180 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l22 sig_type=std_logic lab=GND}
C {chopper.sym} 1100 0 0 0 {name=xcrossed}
C {lab_pin.sym} 1080 20 0 0 {name=l23 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1080 40 0 0 {name=l24 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1080 60 0 0 {name=l25 sig_type=std_logic lab=low}
C {lab_pin.sym} 1080 80 0 0 {name=l26 sig_type=std_logic lab=low}
C {lab_pin.sym} 1080 100 0 0 {name=l27 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1080 120 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 140 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 160 0 0 {name=l30 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1080 180 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 200 0 0 {name=l32 sig_type=std_logic lab=GND}
C {code_shown.sym} 0 300 0 0 {name=control only_toplevel=true value="
* s1 ia-oa and s2 ib-ob closed by ph1, s3 ia-ob and s4 ib-oa closed by ph2
.control
op
let ron_s1_kohm = 0.01 / -i(vs1) / 1000
let ron_s2_kohm = 0.01 / -i(vs2) / 1000
let ron_s3_kohm = 0.01 / -i(vs3) / 1000
let ron_s4_kohm = 0.01 / -i(vs4) / 1000
print ron_s1_kohm ron_s2_kohm ron_s3_kohm ron_s4_kohm
echo ron_kohm = $&ron_s1_kohm
echo ron_kohm = $&ron_s2_kohm
echo ron_kohm = $&ron_s3_kohm
echo ron_kohm = $&ron_s4_kohm
.endc
"}
