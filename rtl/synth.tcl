yosys -import

set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)

# SYNTHESIS leaves out the simulation-only reset at time zero
read_slang -D SYNTHESIS [file join [file dirname [info script]] tick_sequencer.sv]
hierarchy -check -top tick_sequencer
synth -top tick_sequencer -flatten
read_liberty -lib $liberty

dfflibmap -liberty $liberty
opt_merge
abc -liberty $liberty -script {+strash;dch,-f;map,-a;}
opt_clean -purge

hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge

stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr $netlist
