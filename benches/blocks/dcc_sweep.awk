# Rows of the all-codes DCC sweep: monotonic, +-20 ps of UI difference at a mean step of 0.35 ps or finer,
# 0.30 V of tree swing at every code, and DCC output and core legs within 90 % of their settled swing
# at code 0, where both half periods last 40 ps. The duty gain is recorded, and only its sign is checked.
function number(text) { return text ~ /^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$/ }

function need(name) {
    if (!(name in value) || !number(value[name])) {
        printf "dcc-sweep: %s has no valid %s\n", corner, name > "/dev/stderr"
        exit 1
    }
    return value[name] + 0
}

# least of swing over settled swing, over the two legs of a node at one code
function settled_share(node, suffix,    low, leg, share, settled) {
    low = 1e9
    for (leg = 1; leg <= 2; leg++) {
        settled = need(node (leg == 1 ? "p" : "n") "_settled_" suffix)
        if (settled <= 0) {
            printf "dcc-sweep: %s %s settled swing at %s is not positive\n", corner, node, suffix > "/dev/stderr"
            exit 1
        }
        share = need(node (leg == 1 ? "p" : "n") "_swing_" suffix) / settled
        if (share < low) low = share
    }
    return 100 * low
}

function gain(node,    pin) {
    pin = need("pin_hl_p3") - need("pin_hl_m3")
    if (pin <= 0) {
        printf "dcc-sweep: %s pin high minus low does not follow the bench duty error (%.4f ps)\n", corner, pin > "/dev/stderr"
        exit 1
    }
    return (need(node "_hl_p3") - need(node "_hl_m3")) / pin
}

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
        out_swing[code] = need("outp_swing_" suffix)
        if (need("outn_swing_" suffix) < out_swing[code]) out_swing[code] = need("outn_swing_" suffix)
        core_swing[code] = need("corep_swing_" suffix)
        if (need("coren_swing_" suffix) < core_swing[code]) core_swing[code] = need("coren_swing_" suffix)
    }

    # STEPS, RANGE AND SWING
    least_step = 1e9
    most_step = -1e9
    least_swing = 1e9
    least_out = 1e9
    least_core = 1e9
    for (code = -64; code <= 63; code++) {
        if (swing[code] < least_swing) { least_swing = swing[code]; least_swing_code = code }
        if (out_swing[code] < least_out) { least_out = out_swing[code]; least_out_code = code }
        if (core_swing[code] < least_core) { least_core = core_swing[code]; least_core_code = code }
        if (code == -64) continue
        step = ui[code] - ui[code - 1]
        if (step < least_step) { least_step = step; least_step_code = code }
        if (step > most_step) most_step = step
    }
    mean_step = (ui[63] - ui[-64]) / 127
    printf "%s_min_step_ps = %.4f\n", corner, least_step
    printf "%s_min_step_code = %d\n", corner, least_step_code
    printf "%s_max_step_ps = %.4f\n", corner, most_step
    printf "%s_step_ps = %.4f\n", corner, mean_step
    printf "%s_range_low_ps = %.3f\n", corner, ui[-64]
    printf "%s_range_high_ps = %.3f\n", corner, ui[63]
    printf "%s_swing_min_v = %.4f\n", corner, least_swing
    printf "%s_swing_min_code = %d\n", corner, least_swing_code
    printf "%s_dcc_swing_min_v = %.4f\n", corner, least_out
    printf "%s_dcc_swing_min_code = %d\n", corner, least_out_code
    printf "%s_core_swing_min_v = %.4f\n", corner, least_core
    printf "%s_core_swing_min_code = %d\n", corner, least_core_code

    # SETTLING
    # At the end codes one half period of the DCC output is about 10 ps short, so those shares are
    # recorded but not judged.
    out_share = settled_share("out", "p0")
    core_share = settled_share("core", "p0")
    out_end_share = settled_share("out", "m64")
    if (settled_share("out", "p63") < out_end_share) out_end_share = settled_share("out", "p63")
    core_end_share = settled_share("core", "m64")
    if (settled_share("core", "p63") < core_end_share) core_end_share = settled_share("core", "p63")
    printf "%s_dcc_settled_pct = %.1f\n", corner, out_share
    printf "%s_core_settled_pct = %.1f\n", corner, core_share
    printf "%s_dcc_settled_end_pct = %.1f\n", corner, out_end_share
    printf "%s_core_settled_end_pct = %.1f\n", corner, core_end_share

    # DUTY GAIN
    # UI difference over the pins' high minus low, the secant from -3 to +3 ps of bench duty error at code 0
    dcc_gain = gain("dcc")
    tree_gain = gain("tree")
    printf "%s_dcc_duty_gain = %.3f\n", corner, dcc_gain
    printf "%s_tree_duty_gain = %.3f\n", corner, tree_gain

    failed = 0
    if (least_step <= 0) {
        printf "dcc-sweep: %s is not monotonic, %.4f ps from code %d to %d\n", corner, least_step, least_step_code - 1, least_step_code > "/dev/stderr"
        failed = 1
    }
    if (ui[-64] > -20 || ui[63] < 20) {
        printf "dcc-sweep: %s range %.3f to %.3f ps does not reach +-20 ps\n", corner, ui[-64], ui[63] > "/dev/stderr"
        failed = 1
    }
    # 1e-6 ps absorbs the rounding of a step of exactly 0.35 ps
    if (mean_step > 0.35 + 1e-6) {
        printf "dcc-sweep: %s mean step %.4f ps is coarser than 0.35 ps\n", corner, mean_step > "/dev/stderr"
        failed = 1
    }
    if (least_swing < 0.30) {
        printf "dcc-sweep: %s tree swing is %.4f V at code %d, under 0.30 V\n", corner, least_swing, least_swing_code > "/dev/stderr"
        failed = 1
    }
    if (out_share < 90 || core_share < 90) {
        printf "dcc-sweep: %s settles to %.1f %% (output) and %.1f %% (core) at code 0, under 90 %%\n", corner, out_share, core_share > "/dev/stderr"
        failed = 1
    }
    if (dcc_gain <= 0 || tree_gain <= 0) {
        printf "dcc-sweep: %s duty gain is not positive (DCC %.3f, tree %.3f)\n", corner, dcc_gain, tree_gain > "/dev/stderr"
        failed = 1
    }
    exit failed
}
