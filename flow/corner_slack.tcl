# Worst slack at each corner

# Ask one scene for its worst setup and hold slack
proc corner_worst_slacks {corner} {
  set scene [sta::find_scene $corner]
  if { $scene == "NULL" } {
    error "corner_slack.tcl: no scene named $corner"
  }
  set slacks {}
  foreach {check path_delay} {setup max hold min} {
    lappend slacks $check [sta::format_time [sta::worst_slack_scene $scene $path_delay] 4]
  }
  return $slacks
}

# Count the drivers that a SPEF leaves without parasitics
proc unannotated_drivers {args} {
  sta::redirect_string_begin
  set failed [catch {report_parasitic_annotation {*}$args} message]
  set text [sta::redirect_string_end]
  if { $failed } {
    error "corner_slack.tcl: report_parasitic_annotation $args failed: $message"
  }
  if { ![regexp {Found (\d+) unannotated drivers} $text -> whole]
       || ![regexp {Found (\d+) partially unannotated drivers} $text -> partial] } {
    error "corner_slack.tcl: cannot read the annotation report '$text'"
  }
  return [expr {$whole + $partial}]
}

# Find the extraction rules named for a corner
proc corner_rules {corner} {
  set key "[string toupper $corner]_RCX_RULES"
  if { ![info exists ::env($key)] || $::env($key) eq "" } {
    error "corner_slack.tcl: $key is not set, so $corner has no extraction rules of its own"
  }
  if { ![file isfile $::env($key)] } {
    error "corner_slack.tcl: $key names $::env($key), which is not a file"
  }
  return $::env($key)
}

set report_path $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete -force $report_path

# Take the slacks with the final report's parasitics first
# The final report step reads its SPEF without a corner, so every corner shares it. These figures
# are kept only to check the scenes against the flow's own metrics.
set shared {}
foreach corner $::env(CORNERS) {
  dict set shared $corner [corner_worst_slacks $corner]
}
set shared_unannotated [unannotated_drivers]

# Check every corner's rules before the first extraction
set rules {}
foreach corner $::env(CORNERS) {
  dict set rules $corner [corner_rules $corner]
}

# Extract each corner with its own rules into its own SPEF
set spef_files {}
foreach corner $::env(CORNERS) {
  set spef_file $::env(RESULTS_DIR)/6_final_$corner.spef
  file delete -force $spef_file
  puts "corner_slack.tcl: extracting $corner with [file tail [dict get $rules $corner]]"
  define_process_corner -ext_model_index 0 $corner
  extract_parasitics -ext_model_file [dict get $rules $corner]
  write_spef $spef_file
  if { ![file isfile $spef_file] || [file size $spef_file] == 0 } {
    error "corner_slack.tcl: extraction wrote no SPEF for $corner"
  }
  dict set spef_files $corner $spef_file
}
file delete $::env(DESIGN_NAME).totCap

# Read each SPEF into its own corner
# read_spef -corner makes parasitics named after the corner, so a corner whose read went wrong
# has no such parasitics and the annotation report fails.
foreach corner $::env(CORNERS) {
  read_spef -corner $corner [dict get $spef_files $corner]
}
foreach corner $::env(CORNERS) {
  set unannotated [unannotated_drivers -name $corner]
  if { $unannotated > $shared_unannotated } {
    error "corner_slack.tcl: $corner leaves $unannotated drivers unannotated, the shared SPEF $shared_unannotated"
  }
}

# Write each corner's section
set report_file [open $report_path w]
foreach corner $::env(CORNERS) {
  puts $report_file "corner $corner"
  puts $report_file "rules [dict get $rules $corner]"
  puts $report_file "parasitics [dict get $spef_files $corner]"
  dict for {check slack} [dict get $shared $corner] {
    puts $report_file "shared $check $slack"
  }
  dict for {check slack} [corner_worst_slacks $corner] {
    puts $report_file "own $check $slack"
  }
}
close $report_file
