v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Chopped transient of chopamp: residual offset and supply current} 0 -160 0 0 0.5 0.5 {}
T {zero differential input at vcm, clk at 625 kHz and 49.5 % duty} 0 -120 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l2 lab=GND}
C {vsource.sym} 100 0 0 0 {name=Vcm value="\{vdd/2\}" savecurrent=false}
C {lab_pin.sym} 100 -30 0 0 {name=l3 sig_type=std_logic lab=vcm}
C {gnd.sym} 100 30 0 0 {name=l4 lab=GND}
C {vsource.sym} 200 0 0 0 {name=Vinp value=0 savecurrent=false}
C {lab_pin.sym} 200 -30 0 0 {name=l5 sig_type=std_logic lab=inp}
C {lab_pin.sym} 200 30 0 0 {name=l6 sig_type=std_logic lab=vcm}
C {vsource.sym} 300 0 0 0 {name=Vinn value=0 savecurrent=false}
C {lab_pin.sym} 300 -30 0 0 {name=l7 sig_type=std_logic lab=inn}
C {lab_pin.sym} 300 30 0 0 {name=l8 sig_type=std_logic lab=vcm}
C {vsource.sym} 400 0 0 0 {name=Vclk value="pulse(0 \{vdd\} \{t_delay\} \{t_edge\} \{t_edge\} \{t_high\} \{t_period\})" savecurrent=false}
C {lab_pin.sym} 400 -30 0 0 {name=l9 sig_type=std_logic lab=clk}
C {gnd.sym} 400 30 0 0 {name=l10 lab=GND}
C {isource.sym} 500 0 0 0 {name=Iref value=10u}
C {lab_pin.sym} 500 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 30 0 0 {name=l12 sig_type=std_logic lab=ibias}
C {capa.sym} 600 0 0 0 {name=Cload m=1 value=2p}
C {lab_pin.sym} 600 -30 0 0 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 600 30 0 0 {name=l14 sig_type=std_logic lab=outn}
C {chopamp_c.sym} 900 0 0 0 {name=xdut}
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
* The block starts from its operating point with clk low. Three chopping
* periods settle it, and the record holds two more periods and a quarter,
* so that the post script can average between two rising clock edges.
* The high time, 49.5 % of the period through vdd/2, is the edge of the clk
* port's range, so the offset includes the clock's share (review case S2).
.param t_period = 1.6u
.param t_edge = 1n
.param t_high = \{0.495 * t_period - t_edge\}
.param t_delay = 0.4u
.param n_settle = 3
.param n_average = 2
.param t_start = \{t_delay + n_settle * t_period\}
.param t_end = \{t_start + (n_average + 0.25) * t_period\}
.param t_first = \{t_start + t_edge / 2\}
.param t_last = \{t_first + n_average * t_period\}
.param t_max = 20n
.csparam t_start = t_start
.csparam t_end = t_end
.csparam t_first = t_first
.csparam t_last = t_last
.csparam t_max = t_max
.control
set num_threads=1
option klu

* record the window only
save v(clk) v(outp) v(outn) i(vdd)
tran $&t_max $&t_end $&t_start $&t_max
set wr_singlescale
set wr_vecnames
wrdata chop.txt v(clk) v(outp) v(outn) i(vdd)

* average over the same two periods with ngspice, beside the post script's figure
let vout = v(outp) - v(outn)
meas tran vout_avg avg vout from=$&t_first to=$&t_last
let meas_offset_uv = vout_avg / 10 * 1e6
echo meas_offset_uv = $&meas_offset_uv
.endc
"}
