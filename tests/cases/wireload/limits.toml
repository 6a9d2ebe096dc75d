kind = "models"
kit = "asap7"

[[spec]]
name = "eye_height"
figure = "lane.eye_height_mv"
min = 40
unit = "mVppd"
corners = ["ss"]
reason = "the eye is given at the slow corner"
about = "vertical eye opening at the far-end pads"

[[spec]]
name = "prbs_errors"
figure = "lane.bit_errors"
max = 0
unit = "bits"
about = "zero errors on PRBS7 | far-end pads"

[[spec]]
name = "ami_vs_lane"
figure = "lane.ami_eye_error_pct"
max = 20
unit = "%"
about = "IBIS-AMI eye height against the transistor eye"

[[spec]]
name = "launch_swing"
figure = "launch.swing_mvppd"
min = 320
unit = "mVppd"
corners = ["ss"]
reason = "the swing is given at the slow corner"
at = {res_scale = [0.9, 1.1]}
about = "steady differential swing with FFE off"

[[spec]]
name = "return_loss"
figure = "rl.min_rl_db"
min = 7
unit = "dB"
about = "least differential return loss at the pads"

[[spec]]
name = "duty_trim"
figure = "duty.ui_diff_ps"
max = 1.0
unit = "ps"
about = "worst even UI less odd UI after trim"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
unit = "cases"
about = "failed cases of the logic bench"

[[spec]]
name = "wireload_eye_height"
figure = "lane.eye_height_mv"
min = 40
unit = "mVppd"
corners = ["ss"]
reason = "the study is run at the slow corner"
at = {wire_scale = 2.0}
stretch = true
about = "far-end eye height with every wire load doubled"
