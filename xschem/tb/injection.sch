v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Charge each device of switch S1 puts into the summing node ia} 0 -160 0 0 0.5 0.5 {}
T {ia and ib held at vdd/2, oa and ob loaded with 0.6 pF (the OTA input), one device switching at a time} 0 -120 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l2 lab=GND}
C {vsource.sym} 100 0 0 0 {name=Via value="\{vdd/2\}" savecurrent=false}
C {lab_pin.sym} 100 -30 0 0 {name=l3 sig_type=std_logic lab=ia}
C {gnd.sym} 100 30 0 0 {name=l4 lab=GND}
C {vsource.sym} 200 0 0 0 {name=Vib value="\{vdd/2\}" savecurrent=false}
C {lab_pin.sym} 200 -30 0 0 {name=l5 sig_type=std_logic lab=ib}
C {gnd.sym} 200 30 0 0 {name=l6 lab=GND}
C {capa.sym} 300 0 0 0 {name=Coa value=0.6p}
C {lab_pin.sym} 300 -30 0 0 {name=l7 sig_type=std_logic lab=oa}
C {gnd.sym} 300 30 0 0 {name=l8 lab=GND}
C {capa.sym} 400 0 0 0 {name=Cob value=0.6p}
C {lab_pin.sym} 400 -30 0 0 {name=l9 sig_type=std_logic lab=ob}
C {gnd.sym} 400 30 0 0 {name=l10 lab=GND}
C {vsource.sym} 500 0 0 0 {name=Vph1 value="pwl(0 \{vdd\} 10n \{vdd\} 10.7n 0 30n 0 30.7n \{vdd\} 70n \{vdd\} 70.7n 0)" savecurrent=false}
C {lab_pin.sym} 500 -30 0 0 {name=l11 sig_type=std_logic lab=ph1}
C {gnd.sym} 500 30 0 0 {name=l12 lab=GND}
C {vsource.sym} 600 0 0 0 {name=Vph1b value="pwl(0 \{vdd\} 50n \{vdd\} 50.3n 0 90n 0 90.3n \{vdd\} 110n \{vdd\} 110.3n 0)" savecurrent=false}
C {lab_pin.sym} 600 -30 0 0 {name=l13 sig_type=std_logic lab=ph1b}
C {gnd.sym} 600 30 0 0 {name=l14 lab=GND}
C {chopper.sym} 900 0 0 0 {name=xdut}
C {lab_pin.sym} 880 20 0 0 {name=l15 sig_type=std_logic lab=ia}
C {lab_pin.sym} 880 40 0 0 {name=l16 sig_type=std_logic lab=ib}
C {lab_pin.sym} 880 60 0 0 {name=l17 sig_type=std_logic lab=oa}
C {lab_pin.sym} 880 80 0 0 {name=l18 sig_type=std_logic lab=ob}
C {lab_pin.sym} 880 100 0 0 {name=l19 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 880 120 0 0 {name=l20 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 880 140 0 0 {name=l21 sig_type=std_logic lab=GND}
C {lab_pin.sym} 880 160 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 180 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l24 sig_type=std_logic lab=GND}
C {code_shown.sym} 0 300 0 0 {name=control only_toplevel=true value="
* ph1 drives the nfets of S1 and S2 with 0.7 ns edges and ph1b their pfets with 0.3 ns
* edges, near the clock generator's at tt. ph2 and ph2b hold S3 and S4 open.
* 10 ns nfet turns off alone, 30 ns back on, 50 ns pfet on, 70 ns nfet off,
* 90 ns pfet turns off alone, 110 ns back on. Each window starts 5 ns before its edge.
* i(via) flows from ia through the source, so its integral is the charge put into ia.
.control
set num_threads=1
tran 1p 125n 0 5p
meas tran q_n_off integ i(via) from=5n to=25n
meas tran q_n_on integ i(via) from=25n to=45n
meas tran q_p_off integ i(via) from=85n to=105n
meas tran q_p_on integ i(via) from=105n to=125n
let q_n_off_fc = q_n_off * 1e15
let q_n_on_fc = q_n_on * 1e15
let q_p_off_fc = q_p_off * 1e15
let q_p_on_fc = q_p_on * 1e15
echo q_n_off_fc = $&q_n_off_fc
echo q_n_on_fc = $&q_n_on_fc
echo q_p_off_fc = $&q_p_off_fc
echo q_p_on_fc = $&q_p_on_fc
.endc
"}
