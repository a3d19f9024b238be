# expects library, verilog and sdf from the calling script

read_liberty $library
read_verilog $verilog
link_design chain
read_sdf $sdf
report_annotated_delay -cell -report_unannotated
puts "umfit-done"
