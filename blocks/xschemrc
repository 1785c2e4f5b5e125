# ------------------------------------------------------------------------------
# xschemrc   The kit's xschem set-up, without a listening port
# ------------------------------------------------------------------------------
# The kit's file opens a TCP port for a waveform viewer; batch netlisting
# needs none.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
set bespice_listen_port {}
set xschem_listen_port {}
