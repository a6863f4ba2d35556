# Project xschemrc

source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# find the project's own symbols, built ones first
set project_dir [file normalize [file dirname [info script]]/..]
append XSCHEM_LIBRARY_PATH :$project_dir/build/xschem
append XSCHEM_LIBRARY_PATH :$project_dir/xschem
