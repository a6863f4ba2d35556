* da-s 3 % apart, listed first and sorted first; ga-vss 1 % apart
.subckt worse_first da db ga gb s vss
X0 da ga s vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X1 db gb s vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
Cw0 da s 12f
Cw1 db s 11.64f
Cw2 ga vss 10f
Cw3 gb vss 9.9f
Cw4 da db 2f
Cw5 da ga 9f
Cw6 db gb 9f
Cw7 da gb 1.5f
Cw8 db ga 1.5f
Cw9 ga gb 14f
Cw10 s vss 4f
.ends worse_first
