# WORST SLACK BY CORNER
# The stock metrics give one worst slack over both corners, so each corner's own
# is written as a metric too.
foreach scene_name $::env(CORNERS) {
  set scene [sta::find_scene $scene_name]
  foreach {check min_max} {setup max hold min} {
    set slack [sta::format_time [sta::worst_slack_scene $scene $min_max] 4]
    utl::metric_float "timing__${check}__ws__corner:$scene_name" $slack
    puts "$scene_name $check worst slack $slack"
  }
}
