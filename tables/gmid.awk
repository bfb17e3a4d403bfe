# gm/ID rows of one device sweep

function fail(message) {
    printf "gmid.awk: %s: %s\n", FILENAME, message > "/dev/stderr"
    failed = 1
    exit 1
}

function magnitude(x) { return x < 0 ? -x : x }

function numeric(x) { return x ~ /^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$/ }

BEGIN {
    if (corner == "" || length_um == "" || width == "")
        fail("corner, length_um and width must be set")
    first_step = 4; last_step = 25
}

# skip the vector names, then read |Vgs| Id gm gds Cgg Vth Vdsat
FNR == 1 && $1 !~ /^[-+0-9.]/ { next }

{
    if (NF != 7) fail("expected 7 columns, found " NF " on line " FNR)
    for (i = 1; i <= 7; i++)
        if (!numeric($i)) fail("not a number on line " FNR ": " $i)
    n++
    vgs[n] = magnitude($1); id[n] = magnitude($2); gm[n] = magnitude($3)
    gds[n] = magnitude($4); cgg[n] = magnitude($5); vth[n] = magnitude($6)
    vdsat[n] = magnitude($7)
    ratio[n] = id[n] > 0 ? gm[n] / id[n] : 0
}

END {
    if (failed) exit 1
    if (n < 20) fail("only " n " sweep points")

    for (step = first_step; step <= last_step; step++) {
        # walk down from the top of the sweep to the first point at or above the step
        k = 0
        for (i = n - 1; i >= 1; i--)
            if (ratio[i] >= step && ratio[i + 1] < step) { k = i; break }
        if (k == 0) continue

        # interpolate between points k and k + 1
        t = (step - ratio[k]) / (ratio[k + 1] - ratio[k])
        v = vgs[k] + t * (vgs[k + 1] - vgs[k])
        current = id[k] + t * (id[k + 1] - id[k])
        g = gm[k] + t * (gm[k + 1] - gm[k])
        go = gds[k] + t * (gds[k + 1] - gds[k])
        c = cgg[k] + t * (cgg[k + 1] - cgg[k])
        threshold = vth[k] + t * (vth[k + 1] - vth[k])
        saturation = vdsat[k] + t * (vdsat[k + 1] - vdsat[k])

        printf "%-14s %5.2f %5d %10.3f %6.3f %7.3f %6.3f %7.1f %7.2f %6.3f\n", \
            corner, length_um, step, current / width * 1e6, v, v - threshold, \
            saturation, g / go, g / (2 * 3.14159265 * c) * 1e-9, c / width * 1e15
        rows++
    }
    if (rows == 0) fail("no gm/ID step reached")
}
