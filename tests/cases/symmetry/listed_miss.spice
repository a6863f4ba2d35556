* ga-vss 10 fF against gb-vss 9.79 fF, 2.1 % apart, in a cell listed as a known miss
.subckt listed_miss da db ga gb s vss
X0 da ga s vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X1 db gb s vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
Cw0 da db 2f
Cw1 da ga 9f
Cw2 db gb 9f
Cw3 da gb 1.5f
Cw4 db ga 1.5f
Cw5 da s 12f
Cw6 db s 12f
Cw7 ga gb 14f
Cw8 ga vss 10f
Cw9 gb vss 9.79f
Cw10 s vss 4f
.ends listed_miss
