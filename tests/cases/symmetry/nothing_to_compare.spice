* only the self-mirrored pairs ga-gb and da-db carry capacitance
.subckt nothing_to_compare da db ga gb s vss
X0 da ga s vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X1 db gb s vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
Cw0 ga gb 14f
Cw1 da db 2f
Cw2 s vss 4f
.ends nothing_to_compare
