# xschem set-up for rrio_amp: the kit's own set-up where it lies, plus this folder (symbols of
# the block and its benches). Open with: cd blocks/rrio_amp/xschem && xschem tb_loopgain.sch
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
