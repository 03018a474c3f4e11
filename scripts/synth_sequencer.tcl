yosys -import

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set cells [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell]
set liberty [file join $cells lib sg13g2_stdcell_typ_1p20V_25C.lib]
set cell_spice [file join $cells spice sg13g2_stdcell.spice]
set build [file join $root build synth]
file delete -force $build
file mkdir $build

read_liberty -lib $liberty
read_slang [file join $root rtl bleska_sequencer.sv]
hierarchy -top bleska_sequencer
synth -top bleska_sequencer -flatten

# kit cells
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
yosys rename -enumerate -pattern net% w:*
yosys rename -enumerate -pattern cell% t:*
check -assert
tee -o [file join $build stat.txt] stat -liberty $liberty

write_verilog -noattr [file join $build bleska_sequencer.v]
write_json [file join $build bleska_sequencer.json]

# write_spice keeps the Liberty pin order and drops the supplies, so the
# transistor netlist is typed out from the kit's SPICE port lists instead
exec tclsh [file join $root scripts cell_netlist.tcl] \
    [file join $build bleska_sequencer.json] $cell_spice \
    [file join $build bleska_sequencer.spice]
