# Transistor-level netlist of the routed sequencer
read_db $::env(RESULTS)/6_final.odb
write_cdl -masters $::env(CELL_SPICE) $::env(WORK)/almgyr_ctrl.cdl

# Rename buses to scalars and the supplies to the project's names
set file [open $::env(WORK)/almgyr_ctrl.cdl]
set body [read $file]
close $file
regsub -all {\n\+} $body { } body
regsub -all {\\?\[(\d+)\\?\]} $body {_\1} body
regsub -all {\mVDD\M} $body vddd body
regsub -all {\mVSS\M} $body vss body

# Keep the instances and put the ports in the order of ctrl_cosim
set ports {vddd vss clk en trim_0 trim_1 trim_2 bias_en bias_en_n hold hold_n
  trim_q_0 trim_q_1 trim_q_2 trim_qn_0 trim_qn_1 trim_qn_2 ready}
set out [open $::env(WORK)/almgyr_ctrl.cir w]
puts $out "* almgyr_ctrl from sg13g2_stdcell cells"
puts $out ".subckt almgyr_ctrl [join $ports]"
set count 0
foreach line [split $body \n] {
  if {[string match X* $line]} {
    puts $out $line
    incr count
  }
}
puts $out ".ends"
close $out
puts "netlist instances $count"
