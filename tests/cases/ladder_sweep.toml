# Ladder size sweep
#
# The ladders that scripts/ladder_sweep.py draws in their rings, for a run by
# hand of signoff run tests/cases/ladder_sweep.toml --only drc,lvs. CI runs
# neither the script nor this file.

kind = "analog"
kit = "sky130"

[library]
cells = [
  "sweep_twostring_0p35", "sweep_twostring_0p69", "sweep_twostring_1p41", "sweep_twostring_2p85", "sweep_twostring_5p73",
  "sweep_single_0p35", "sweep_single_0p69", "sweep_single_1p41", "sweep_single_2p85", "sweep_single_5p73",
  "sweep_tracks_0p35", "sweep_tracks_5p73", "sweep_odd_5p73",
]
layout = "build/study/ladder/gds/{cell}.gds"
schematic = "build/study/ladder/netlist/{cell}.spice"
