# Worst slack of each corner

set slack_file [open $::env(REPORTS_DIR)/corner_slack.txt w]
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup -max hold -min} {
    set slack [format %.4f [sta::worst_slack $min_max -corner $corner]]
    puts $slack_file "$check $corner $slack"
    puts "worst $check slack at $corner: $slack ns"
  }
}
close $slack_file
