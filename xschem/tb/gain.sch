v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Closed-loop gain of chopamp in each static phase} 0 -160 0 0 0.5 0.5 {}
T {+-5 mV differential steps about vcm, one with clk low (phase 1) and one with clk high (phase 2)} 0 -120 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l2 lab=GND}
C {vsource.sym} 100 0 0 0 {name=Vcm value="\{vdd/2\}" savecurrent=false}
C {lab_pin.sym} 100 -30 0 0 {name=l3 sig_type=std_logic lab=vcm}
C {gnd.sym} 100 30 0 0 {name=l4 lab=GND}
C {vsource.sym} 200 0 0 0 {name=Vinp value="pwl(0 -2.5m \{t_step1\} -2.5m \{t_step1 + 1n\} 2.5m \{t_step2\} 2.5m \{t_step2 + 1n\} -2.5m)" savecurrent=false}
C {lab_pin.sym} 200 -30 0 0 {name=l5 sig_type=std_logic lab=inp}
C {lab_pin.sym} 200 30 0 0 {name=l6 sig_type=std_logic lab=vcm}
C {vsource.sym} 300 0 0 0 {name=Vinn value="pwl(0 2.5m \{t_step1\} 2.5m \{t_step1 + 1n\} -2.5m \{t_step2\} -2.5m \{t_step2 + 1n\} 2.5m)" savecurrent=false}
C {lab_pin.sym} 300 -30 0 0 {name=l7 sig_type=std_logic lab=inn}
C {lab_pin.sym} 300 30 0 0 {name=l8 sig_type=std_logic lab=vcm}
C {vsource.sym} 400 0 0 0 {name=Vclk value="pwl(0 0 \{t_clk\} 0 \{t_clk + 1n\} \{vdd\})" savecurrent=false}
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
* The op point holds -5 mV with clk low. The input steps to +5 mV in phase 1,
* clk goes high, and the input steps back to -5 mV in phase 2.
.param settle = 1u
.param t_step1 = 0.1u
.param t_clk = \{t_step1 + settle\}
.param t_step2 = \{t_clk + settle\}
.param t_end = \{t_step2 + settle\}
.csparam t_step1 = t_step1
.csparam t_clk = t_clk
.csparam t_step2 = t_step2
.csparam t_end = t_end
.control
set num_threads=1

* run the three events, keeping the ports and the supply only
save v(outp) v(outn) v(inp) v(inn) i(vdd)
tran 20n $&t_end 0 20n

* read the supply current at the op point, the first point, reference included
let idd_ua = -i(vdd)[0] * 1e6
echo idd_ua = $&idd_ua
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)

* read input and output just before each change and at the end
meas tran out_start find vout at=$&t_step1
meas tran out_ph1 find vout at=$&t_clk
meas tran out_ph2 find vout at=$&t_step2
meas tran out_end find vout at=$&t_end
meas tran in_start find vin at=$&t_step1
meas tran in_ph1 find vin at=$&t_clk
meas tran in_ph2 find vin at=$&t_step2
meas tran in_end find vin at=$&t_end

* take each phase's gain across its own step
let gain_ph1 = (out_ph1 - out_start) / (in_ph1 - in_start)
let gain_ph2 = (out_end - out_ph2) / (in_end - in_ph2)

* Clamp each gain at 1e-3 (-60 dB): a phase that holds its output or inverts
* it must read far below the row, not as the log of zero or of a negative number.
let gain_ph1 = gain_ph1 gt 1m ? gain_ph1 : 1m
let gain_ph2 = gain_ph2 gt 1m ? gain_ph2 : 1m
let gain_ph1_db = 20 * log10(gain_ph1)
let gain_ph2_db = 20 * log10(gain_ph2)
echo gain_ph1_db = $&gain_ph1_db
echo gain_ph2_db = $&gain_ph2_db

* pick the phase farthest from 20 dB
let gain_db = abs(gain_ph1_db - 20) ge abs(gain_ph2_db - 20) ? gain_ph1_db : gain_ph2_db
echo gain_db = $&gain_db
.endc
"}
