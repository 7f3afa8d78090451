# ============================================================================
# synth.tcl    Yosys synthesis of yelquant_register onto sky130_fd_sc_hd
# ============================================================================

yosys -import

# ============================================================================
# Paths
# ============================================================================

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "synth.tcl: PDK_ROOT is not set"
    exit 1
}

set root     [file normalize [file join [file dirname [info script]] ..]]
set source   [file join $root rtl yelquant_register.sv]
set output   [file join $root build logic yelquant_register.v]
set liberty  [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]

foreach path [list $source $liberty] {
    if {![file exists $path]} {
        puts stderr "synth.tcl: missing file $path"
        exit 1
    }
}

# abc hangs when its scratch directory sits under a long TMPDIR
set ::env(TMPDIR) /tmp

file mkdir [file dirname $output]

# ============================================================================
# Elaboration
# ============================================================================

read_liberty -lib $liberty
read_verilog -sv $source
hierarchy -check -top yelquant_register
synth -top yelquant_register -flatten

# ============================================================================
# Technology mapping
# ============================================================================

dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton \
    -hicell sky130_fd_sc_hd__conb_1 HI \
    -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# ============================================================================
# Checks and output
# ============================================================================

check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
