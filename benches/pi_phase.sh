# Phase arithmetic of the pi bench

# give the phase of time t (s) after the reference edge r (ps), in ps within one 1 ns period
phase() {
    awk -v t="$1" -v r="$2" 'BEGIN {
        if (t == "" || r == "") exit 1
        p = (t * 1e12 - r) % 1000
        printf "%.3f\n", p < 0 ? p + 1000 : p
    }'
}

# take the first of two buffer edges (s) that follows time t (s), and fail if neither does
after() {
    awk -v t="$1" -v a="$2" -v b="$3" 'BEGIN {
        if (t == "" || a == "" || b == "") exit 1
        if (a + 0 > t + 0) { print a; exit 0 }
        if (b + 0 > t + 0) { print b; exit 0 }
        exit 1
    }'
}
