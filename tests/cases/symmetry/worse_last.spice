* ga-vss 3 % apart, listed last and sorted last; da-s 1 % apart
.subckt worse_last da db ga gb s vss
X0 da ga s vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X1 db gb s vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
Cw0 da s 12f
Cw1 s db 11.88f
Cw2 da db 2f
Cw3 da ga 9f
Cw4 db gb 9f
Cw5 da gb 1.5f
Cw6 db ga 1.5f
Cw7 ga gb 14f
Cw8 s vss 4f
Cw9 vss gb 9.7f
Cw10 ga vss 10f
.ends worse_last
