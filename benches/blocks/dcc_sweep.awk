# Rows of the all-codes DCC sweep: monotonic, +-20 ps of UI difference and 0.30 V of tree swing at every code
function number(text) { return text ~ /^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$/ }

$2 == "=" { value[$1] = $3 }

END {
    # CODES IN ORDER
    for (code = -64; code <= 63; code++) {
        suffix = code < 0 ? "m" (-code) : "p" code
        if (!(("ui_" suffix) in value) || !number(value["ui_" suffix]) || \
            !(("swing_" suffix) in value) || !number(value["swing_" suffix])) {
            printf "dcc-sweep: %s has no valid figures for code %d\n", corner, code > "/dev/stderr"
            exit 1
        }
        ui[code] = value["ui_" suffix] + 0
        swing[code] = value["swing_" suffix] + 0
    }

    # STEPS, RANGE AND SWING
    least_step = 1e9
    most_step = -1e9
    least_swing = 1e9
    for (code = -64; code <= 63; code++) {
        if (swing[code] < least_swing) { least_swing = swing[code]; least_swing_code = code }
        if (code == -64) continue
        step = ui[code] - ui[code - 1]
        if (step < least_step) { least_step = step; least_step_code = code }
        if (step > most_step) most_step = step
    }
    printf "%s_min_step_ps = %.4f\n", corner, least_step
    printf "%s_min_step_code = %d\n", corner, least_step_code
    printf "%s_max_step_ps = %.4f\n", corner, most_step
    printf "%s_step_ps = %.4f\n", corner, (ui[63] - ui[-64]) / 127
    printf "%s_range_low_ps = %.3f\n", corner, ui[-64]
    printf "%s_range_high_ps = %.3f\n", corner, ui[63]
    printf "%s_swing_min_v = %.4f\n", corner, least_swing
    printf "%s_swing_min_code = %d\n", corner, least_swing_code

    failed = 0
    if (least_step <= 0) {
        printf "dcc-sweep: %s is not monotonic, %.4f ps from code %d to %d\n", corner, least_step, least_step_code - 1, least_step_code > "/dev/stderr"
        failed = 1
    }
    if (ui[-64] > -20 || ui[63] < 20) {
        printf "dcc-sweep: %s range %.3f to %.3f ps does not reach +-20 ps\n", corner, ui[-64], ui[63] > "/dev/stderr"
        failed = 1
    }
    if (least_swing < 0.30) {
        printf "dcc-sweep: %s tree swing is %.4f V at code %d, under 0.30 V\n", corner, least_swing, least_swing_code > "/dev/stderr"
        failed = 1
    }
    exit failed
}
