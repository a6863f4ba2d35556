* each couple written in two notations for the same 1.5 fF
.subckt suffixes da db ga gb s vss
X0 da ga s vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X1 db gb s vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
Cw0 ga vss 1.5f
Cw1 gb vss 0.0015p
Cw2 da s 1.5e-15
Cw3 db s 1.5f
Cw4 da ga 0.0000015n
Cw5 db gb 1500a
Cw6 da gb c=1.5f
Cw7 db ga 1.5F
Cw8 ga s 1.5E-15
Cw9 gb s .0015P
.ends suffixes
