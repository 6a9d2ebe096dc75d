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
about = "zero errors on PRBS7 at the far-end pads"

[[spec]]
name = "wireload_eye_height"
figure = "lane.eye_height_mv"
min = 40
unit = "mVppd"
corners = ["ss"]
reason = "the wire-load study is run at the slow corner"
at = {wire_scale = 2.0}
stretch = true
about = "far-end eye height with every wire load doubled"
