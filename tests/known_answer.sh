# Known-answer check of a bench's printed figure, sourced by the bench tests

# check DECK FIGURE EXPECTED TOLERANCE WHERE
# EXPECTED nan means the deck must refuse to give a number.
check() {
    log=$(ngspice -b "$1" 2>&1)
    value=$(printf '%s\n' "$log" | sed -n "s/^$2 = //p" | tail -n 1)
    if [ -z "$value" ]; then
        echo "FAIL $1: no $2 printed"
        failures=$((failures + 1))
        return
    fi
    if [ "$3" = nan ]; then
        verdict=$(echo "$value" | awk '{ print ($1 == "nan") ? "ok" : "bad" }')
    else
        verdict=$(echo "$value $3 $4" | awk '{ d = $1 - $2; if (d < 0) d = -d; print (d <= $3) ? "ok" : "bad" }')
    fi
    if [ "$verdict" != ok ]; then
        echo "FAIL $1: $2 = $value, expected $3"
        failures=$((failures + 1))
        return
    fi
    if [ -n "$5" ] && ! printf '%s\n' "$log" | grep -q "$5"; then
        echo "FAIL $1: no line with '$5'"
        failures=$((failures + 1))
        return
    fi
    echo "ok   $1: $2 = $value"
}

# summary and exit status, after the last check
finish() {
    if [ "$failures" -gt 0 ]; then
        echo "$failures failed"
        exit 1
    fi
    echo "all passed"
}
