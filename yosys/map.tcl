# Map the RTL onto one Liberty library
yosys -import

set liberty $::env(URMA_LIBERTY)
set design $::env(URMA_DESIGN)
set top $::env(URMA_TOP)

# Read the cells as boxes and tag them
read_liberty -lib $liberty
setattr -mod -set urma_library_cell 1 =*

# Read the RTL
read_verilog $design
hierarchy -check -top $top

# Synthesise to generic gates
synth -flatten -top $top -noabc

# Keep the design combinational
select -assert-none {t:$_*FF*} {t:$_*LATCH*} {t:$_SR_*}

# Map onto the library cells
# The default ABC script runs scorr and dretime, which only act on registers and
# warn on a combinational network, so they are left out here.
abc -liberty $liberty -script {+strash;&get,-n;&fraig,-x;&put;dc2;strash;&get,-n;&dch,-f;&nf;&put}
opt_clean

# Check that only library cells remain
select -assert-none {t:$*}
select -assert-none c:* =A:urma_library_cell %C %d
stat -liberty $liberty

# Write the mapped netlist
write_verilog -noattr -noexpr -nohex -nodec $::env(URMA_NETLIST)
write_json $::env(URMA_JSON)
