# FILAR-TWIN xschem set-up

# Load the kit's set-up
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Add the project's symbols
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
