# expects library, verilog, subckts, lead, stages, input, output, rounds, tolerance and folder from the calling script

read_liberty $library
read_verilog $verilog
link_design chain

# lead transitions
# the port's rising edge takes a stage's rising output slew, which follows from the falling input
set rise 0.0
set fall 0.0
set settled 0
for {set round 1} {$round <= $rounds} {incr round} {
  set_input_transition -rise $rise [get_ports in]
  set_input_transition -fall $fall [get_ports in]
  set next_rise [get_property [get_pins $lead/$output] slew_max_rise]
  set next_fall [get_property [get_pins $lead/$output] slew_max_fall]
  if {abs($next_rise - $rise) < $tolerance && abs($next_fall - $fall) < $tolerance} {
    set settled 1
    break
  }
  set rise $next_rise
  set fall $next_fall
}
if {!$settled} {
  puts "umfit-unsettled $rounds $next_rise $next_fall"
  exit 1
}
puts "umfit-settled $round $rise $fall"

# stage delays
foreach stage $stages {
  puts "umfit-stage $stage"
  report_dcalc -from [get_pins $stage/$input] -to [get_pins $stage/$output] -digits 4
}

# path decks and sdf
write_path_spice -path_args {-rise_from in -to out -unconstrained} -spice_file $folder/path_rise.sp \
  -lib_subckt_file $subckts -model_file $folder/models.sp -power VPWR -ground VGND -simulator ngspice
write_path_spice -path_args {-fall_from in -to out -unconstrained} -spice_file $folder/path_fall.sp \
  -lib_subckt_file $subckts -model_file $folder/models.sp -power VPWR -ground VGND -simulator ngspice
write_sdf -digits 4 -no_timestamp -no_version $folder/chain.sdf
puts "umfit-done"
