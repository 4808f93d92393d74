# xschem set-up for ramp_gen: the kit's own set-up where it lies, plus this folder (symbols of
# the block and its benches). The buffer's symbol is referenced in place
# (../../rrio_amp/xschem/rrio_amp.sym). Open with: cd blocks/ramp_gen/xschem && xschem tb_ramp.sch
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
