# KIT
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
  puts stderr "lofaz_encoder.tcl: PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2"
  exit 1
}
set liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
if {![file isfile $liberty]} {
  puts stderr "lofaz_encoder.tcl: no Liberty at $liberty; PDK_ROOT ($::env(PDK_ROOT)) does not hold ihp-sg13g2"
  exit 1
}

# READ
# The cells are read as black boxes so that check knows their pin directions.
yosys read_liberty -lib $liberty
yosys read_slang rtl/lofaz_encoder.sv
yosys hierarchy -check -top lofaz_encoder

# GENERIC SYNTHESIS
yosys synth -top lofaz_encoder -flatten
yosys opt -purge

# CELL MAPPING
# Scan, gated-clock and other dont_use cells are kept out by the Liberty flag itself.
yosys dfflibmap -liberty $liberty
yosys opt
yosys abc -liberty $liberty
yosys opt_clean -purge

# NETLIST CLEAN-UP
yosys setundef -zero
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
# Ports stay buses so that the RTL testbench binds to the netlist unchanged.
yosys splitnets
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge
yosys check -assert
yosys stat -liberty $liberty

# OUTPUT
file mkdir build/encoder
yosys write_verilog -noattr -noexpr -nohex -nodec build/encoder/lofaz_encoder.v
