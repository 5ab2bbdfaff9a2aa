# Prove the mapped netlist equal to the RTL
yosys -import

set liberty $::env(URMA_LIBERTY)
set design $::env(URMA_DESIGN)
set top $::env(URMA_TOP)

# Read the RTL as the gold model
read_verilog $design
prep -flatten -top $top
renames $top gold
design -stash gold

# Build every cell from its Liberty function
# Cells without a function (flops, clock gates) are skipped, so a netlist that
# uses one fails the hierarchy check.
read_liberty -ignore_miss_func $liberty
read_verilog $::env(URMA_NETLIST)
hierarchy -check -top $top
flatten

# Check that no cell was left as a box
select -assert-none c:* {t:$*} %d
renames $top gate
design -stash gate

# Prove the miter has no failing input
# A lost or renamed port fails here, because the miter needs equal port lists.
design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
miter -equiv -flatten -make_assert gold gate miter
hierarchy -top miter
sat -verify -prove-asserts -show-inputs miter
