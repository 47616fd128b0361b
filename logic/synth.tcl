# Synthesis of polstep_dec to the SG13G2 standard cells (yosys -c logic/synth.tcl, from the project root)

yosys -import

set cells   $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set netlist build/logic/polstep_dec.v

# Read
read_liberty -lib $liberty
read_slang rtl/polstep_dec.sv --top polstep_dec --keep-hierarchy
# the datapath stays a module of its own, for its switched supply
# (read_slang names it after its instance)
yosys rename {polstep_dec_datapath$polstep_dec.datapath} polstep_dec_datapath
chtype -map {polstep_dec_datapath$polstep_dec.datapath} polstep_dec_datapath
setattr -mod -set keep_hierarchy 1 polstep_dec_datapath
hierarchy -check -top polstep_dec

# Generic synthesis
synth -top polstep_dec -flatten

# Map to cells
# dfflibmap gives every flop its own inverter on pd and on the negative-edge clock,
# so those are merged before abc.
dfflibmap -liberty $liberty
opt_merge
opt_clean
abc -liberty $liberty
opt_clean -purge

# Ties and buffers
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# Report and write
check -assert -mapped
tee -o build/logic/polstep_dec.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $netlist
