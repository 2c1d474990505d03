# Synthesises the wake-up sequencer onto the kit's standard cells.
# Usage from the project root: yosys -c synth/wake_sequencer.tcl -- build/wake_sequencer.spice

set root [file normalize [file join [file dirname [info script]] ..]]
set kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2 libs.ref sg13g2_stdcell]
set liberty [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib]
set spice [expr {$argc > 0 ? [file normalize [lindex $argv 0]] : [file join $root build wake_sequencer.spice]}]
set json [file rootname $spice].json
file mkdir [file dirname $spice]

# SYNTHESIS
yosys read_liberty -lib $liberty
yosys read_slang [file join $root rtl wake_sequencer.sv]
yosys synth -top wake_sequencer -flatten
yosys dfflibmap -liberty $liberty
yosys opt
yosys abc -liberty $liberty
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys check -assert
yosys stat -liberty $liberty

# NETLIST
yosys write_json $json
exec python3 [file join $root synth spice_netlist.py] $json $spice [file join $kit spice sg13g2_stdcell.spice]
