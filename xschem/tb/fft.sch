v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Coherent FFT of chopamp: THD and chopped gain} 0 -160 0 0 0.5 0.5 {}
T {40 mVpp differential at 10 kHz, clk at 625 kHz and 50 % duty} 0 -120 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l2 lab=GND}
C {vsource.sym} 100 0 0 0 {name=Vcm value="\{vdd/2\}" savecurrent=false}
C {lab_pin.sym} 100 -30 0 0 {name=l3 sig_type=std_logic lab=vcm}
C {gnd.sym} 100 30 0 0 {name=l4 lab=GND}
C {vsource.sym} 200 0 0 0 {name=Vinp value="sin(0 10m \{f_signal\})" savecurrent=false}
C {lab_pin.sym} 200 -30 0 0 {name=l5 sig_type=std_logic lab=inp}
C {lab_pin.sym} 200 30 0 0 {name=l6 sig_type=std_logic lab=vcm}
C {vsource.sym} 300 0 0 0 {name=Vinn value="sin(0 -10m \{f_signal\})" savecurrent=false}
C {lab_pin.sym} 300 -30 0 0 {name=l7 sig_type=std_logic lab=inn}
C {lab_pin.sym} 300 30 0 0 {name=l8 sig_type=std_logic lab=vcm}
C {vsource.sym} 400 0 0 0 {name=Vclk value="pulse(0 \{vdd\} 0 \{t_edge\} \{t_edge\} \{t_high\} \{t_period\})" savecurrent=false}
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
* The block starts from its operating point and settles for ten chopping
* periods. The record then holds two signal periods, exactly 125 chopping
* periods, on a uniform grid of 4000 steps. Harmonics 2 to 9 land on even
* bins 4 to 18, and every chopping product on an odd bin.
.param f_signal = 10k
.param t_period = 1.6u
.param t_edge = 1n
.param t_high = \{0.5 * t_period - t_edge\}
.param t_start = \{10 * t_period\}
.param t_end = \{t_start + 2 / f_signal\}
.param t_step = 50n
.csparam t_start = t_start
.csparam t_end = t_end
.csparam t_step = t_step
.control
set num_threads=1
option klu

* Tighten reltol: a linear chopped stand-in of the block read -83 dBc with the
* default 1e-3, -95 dBc with 1e-4 and -104 dBc with 1e-5.
option reltol=1e-5

* record the window on a uniform grid
save v(clk) v(inp) v(inn) v(outp) v(outn)
tran $&t_step $&t_end $&t_start $&t_step
linearize v(clk) v(inp) v(inn) v(outp) v(outn)
set wr_singlescale
set wr_vecnames
wrdata fft.txt v(clk) v(inp) v(inn) v(outp) v(outn)
.endc
"}
