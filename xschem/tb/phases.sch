v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Clock phases of clkgen loaded by two choppers} 0 -160 0 0 0.5 0.5 {}
T {clk: 625 kHz, 50 % duty through vdd/2; chopper signal nodes at vdd/2} 0 -120 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l2 lab=GND}
C {vsource.sym} 100 0 0 0 {name=Vmid value="\{vdd/2\}" savecurrent=false}
C {lab_pin.sym} 100 -30 0 0 {name=l3 sig_type=std_logic lab=mid}
C {gnd.sym} 100 30 0 0 {name=l4 lab=GND}
C {vsource.sym} 200 0 0 0 {name=Vclk value="pulse(0 \{vdd\} 0.4u 0.1n 0.1n 799.9n 1.6u)" savecurrent=false}
C {lab_pin.sym} 200 -30 0 0 {name=l5 sig_type=std_logic lab=clk}
C {gnd.sym} 200 30 0 0 {name=l6 lab=GND}
C {clkgen.sym} 400 0 0 0 {name=xgen}
C {lab_pin.sym} 380 20 0 0 {name=l7 sig_type=std_logic lab=clk}
C {lab_pin.sym} 380 40 0 0 {name=l8 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 380 60 0 0 {name=l9 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 380 80 0 0 {name=l10 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 380 100 0 0 {name=l11 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 380 120 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 140 0 0 {name=l13 sig_type=std_logic lab=GND}
C {chopper.sym} 700 0 0 0 {name=xload1}
C {lab_pin.sym} 680 20 0 0 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 680 40 0 0 {name=l15 sig_type=std_logic lab=mid}
C {lab_pin.sym} 680 60 0 0 {name=l16 sig_type=std_logic lab=mid}
C {lab_pin.sym} 680 80 0 0 {name=l17 sig_type=std_logic lab=mid}
C {lab_pin.sym} 680 100 0 0 {name=l18 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 680 120 0 0 {name=l19 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 680 140 0 0 {name=l20 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 680 160 0 0 {name=l21 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 680 180 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 200 0 0 {name=l23 sig_type=std_logic lab=GND}
C {chopper.sym} 1000 0 0 0 {name=xload2}
C {lab_pin.sym} 980 20 0 0 {name=l24 sig_type=std_logic lab=mid}
C {lab_pin.sym} 980 40 0 0 {name=l25 sig_type=std_logic lab=mid}
C {lab_pin.sym} 980 60 0 0 {name=l26 sig_type=std_logic lab=mid}
C {lab_pin.sym} 980 80 0 0 {name=l27 sig_type=std_logic lab=mid}
C {lab_pin.sym} 980 100 0 0 {name=l28 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 980 120 0 0 {name=l29 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 980 140 0 0 {name=l30 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 980 160 0 0 {name=l31 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 980 180 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l33 sig_type=std_logic lab=GND}
C {code_shown.sym} 0 300 0 0 {name=control only_toplevel=true value="
* settle one period, then record two whole periods and the edges after them
* Keep only the written nodes, which holds the memory of the run to a few MB.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(ph1) v(ph1b) v(ph2) v(ph2b) v(vdd)
tran 100p 5.4u 1.6u 100p
wrdata phases.txt v(clk) v(ph1) v(ph1b) v(ph2) v(ph2b) v(vdd)
.endc
"}
