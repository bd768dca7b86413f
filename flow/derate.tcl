# Derate for the flow's own stages

# The flow carries the SDC from stage to stage through write_sdc, which drops set_timing_derate.
# Apply the project SDC's derate lines again before each stage that repairs timing.
set sdc [open $::env(FLOW_SDC)]
foreach line [split [read $sdc] "\n"] {
  if { [string match "set_timing_derate *" $line] } {
    puts "derate: $line"
    eval $line
  }
}
close $sdc
