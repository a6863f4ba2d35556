* three couples with distinct mismatches; da-gb against db-ga is the worst
.subckt hand da db ga gb s vss
X0 da ga s vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X1 db gb s vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
Cw0 ga s 3f
Cw1 gb s 2.8f
Cw2 da gb 1.2f
Cw3 db ga 1.4f
Cw4 da ga 5f
Cw5 db gb 5f
Cw6 ga gb 0.5f
Cw7 da db 0.25f
.ends hand
