v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Closed-loop differential response of chopamp in phase 1} 0 -160 0 0 0.5 0.5 {}
T {clk held low; 1 V differential AC about vcm, 0.5 V on inp and 0.5 V at 180 degrees on inn} 0 -120 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l2 lab=GND}
C {vsource.sym} 100 0 0 0 {name=Vcm value="\{vdd/2\}" savecurrent=false}
C {lab_pin.sym} 100 -30 0 0 {name=l3 sig_type=std_logic lab=vcm}
C {gnd.sym} 100 30 0 0 {name=l4 lab=GND}
C {vsource.sym} 200 0 0 0 {name=Vinp value="dc 0 ac 0.5" savecurrent=false}
C {lab_pin.sym} 200 -30 0 0 {name=l5 sig_type=std_logic lab=inp}
C {lab_pin.sym} 200 30 0 0 {name=l6 sig_type=std_logic lab=vcm}
C {vsource.sym} 300 0 0 0 {name=Vinn value="dc 0 ac 0.5 180" savecurrent=false}
C {lab_pin.sym} 300 -30 0 0 {name=l7 sig_type=std_logic lab=inn}
C {lab_pin.sym} 300 30 0 0 {name=l8 sig_type=std_logic lab=vcm}
C {vsource.sym} 400 0 0 0 {name=Vclk value=0 savecurrent=false}
C {lab_pin.sym} 400 -30 0 0 {name=l9 sig_type=std_logic lab=clk}
C {gnd.sym} 400 30 0 0 {name=l10 lab=GND}
C {isource.sym} 500 0 0 0 {name=Iref value=10u}
C {lab_pin.sym} 500 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 30 0 0 {name=l12 sig_type=std_logic lab=ibias}
C {capa.sym} 600 0 0 0 {name=Cload m=1 value=2p}
C {lab_pin.sym} 600 -30 0 0 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 600 30 0 0 {name=l14 sig_type=std_logic lab=outn}
C {chopamp.sym} 900 0 0 0 {name=xdut}
C {lab_pin.sym} 880 20 0 0 {name=l15 sig_type=std_logic lab=inp}
C {lab_pin.sym} 880 40 0 0 {name=l16 sig_type=std_logic lab=inn}
C {lab_pin.sym} 880 60 0 0 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 880 80 0 0 {name=l18 sig_type=std_logic lab=outn}
C {lab_pin.sym} 880 100 0 0 {name=l19 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 880 120 0 0 {name=l20 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 880 140 0 0 {name=l21 sig_type=std_logic lab=clk}
C {lab_pin.sym} 880 160 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 180 0 0 {name=l23 sig_type=std_logic lab=GND}
C {code_shown.sym} 0 300 0 0 {name=control only_toplevel=true value="
.control
set num_threads=1

* sweep the differential response
save v(outp) v(outn)
ac dec 100 1k 1g
let gain = db(v(outp) - v(outn))

* read the gain at 1 kHz, the -3 dB point below it and the peaking above it
meas ac gain_ac_db find gain at=1k
let gain_3db = gain_ac_db - 3
meas ac bw_hz when gain = $&gain_3db fall=1
meas ac gain_max max gain
let peaking_db = gain_max - gain_ac_db
echo peaking_db = $&peaking_db
.endc
"}
