#!/usr/bin/env bash
# ============================================================================
# crossings.sh    Block benches at the range crossings
# ============================================================================

set -u
cd "$(dirname "$0")/.."

out=build/crossings
summary=$out/summary.txt
benches=${*:-bias pfd cp lf vco vco_tuning buf presc div clkgen dly scsw ota vcwin duty model}

# the model bench runs at the two crossings of the transistors alone
model_crossings="ss_cold ff_hot_1v71"

# crossing name, configuration and signoff sim arguments
crossings=(
    "ss_cold     signoff/cuplin.toml    --corner ss --at temp=-40"
    "ff_hot_1v71 signoff/cuplin.toml    --corner ff --at temp=125 --at vdd=1.71"
    "ss_rc_low   benches/crossings.toml --corner ss_rc_low"
    "ff_rc_high  benches/crossings.toml --corner ff_rc_high"
)

mkdir -p $out

# design state at the start
{
    echo "# Block benches at the range crossings (schematic)"
    echo "#"
    md5sum analog/*.spice | sed 's/^/# /'
    echo "#"
    printf '# %-8s %-12s %-28s %s\n' bench crossing figure value
} > $summary

# rows still pending are not counted as misses
pending=$(sed -n 's/^cuplin:spec:\([a-z_0-9]*\).*/\1/p' signoff/pending | tr '\n' ' ')

failed=0
missed=0
for bench in $benches; do
    for line in "${crossings[@]}"; do
        read -r crossing config arguments <<< "$line"
        if [ $bench = model ] && [[ " $model_crossings " != *" $crossing "* ]]; then
            continue
        fi
        run=$out/$bench.$crossing
        status=0
        signoff sim $config $bench -j 1 --samples 0 --out $run $arguments > $run.stdout 2>&1 || status=$?
        said=$(grep "^$bench " $run.stdout | head -1)
        logs=$(ls $run/spec/$bench/*/run.log $run/spec/$bench/*/command.log 2>/dev/null)

        # every 'name = number' line once, the first of equal repeats kept
        figures=""
        if [ -n "$logs" ]; then
            figures=$(awk -v bench=$bench -v crossing=$crossing '
                $0 ~ /^[ \t]*[A-Za-z_][A-Za-z0-9_]*[ \t]*=[ \t]*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?[ \t]*$/ {
                    split($0, part, "=")
                    name = part[1]; gsub(/[ \t]/, "", name)
                    value = part[2] + 0
                    repeat = 0
                    for (k = 1; k <= count[name]; k++) {
                        old = seen[name, k]
                        size = (old < 0 ? -old : old) > (value < 0 ? -value : value) ? (old < 0 ? -old : old) : (value < 0 ? -value : value)
                        if ((old - value < 0 ? value - old : old - value) <= 1e-4 * size) repeat = 1
                    }
                    if (!repeat) {
                        seen[name, ++count[name]] = value
                        printf "%-10s %-12s %-28s %.6g\n", bench, crossing, name, value
                    }
                }
                $0 ~ /^[ \t]*[A-Za-z_][A-Za-z0-9_]*[ \t]*=[ \t]*[-+]?(nan|inf)[ \t]*$/ {
                    split($0, part, "=")
                    name = part[1]; gsub(/[ \t]/, "", name)
                    printf "%-10s %-12s %-28s %s\n", bench, crossing, name, "nan"
                }' $logs)
        fi

        # a row missed makes signoff sim exit 1 although the run itself is whole
        rows=$(grep -E "^row [a-z_0-9]+, (missed|not measured)" $run.stdout \
               | grep -v "^row [a-z_0-9]*_stretch," || true)
        for row in $(echo "$rows" | sed -n 's/^row \([a-z_0-9]*\),.*/\1/p'); do
            [[ " $pending " == *" $row "* ]] && rows=$(echo "$rows" | grep -v "^row $row,")
        done

        reason=""
        if [ $status -ne 0 ] && [ -z "$rows" ] && ! grep -qE "^row [a-z_0-9]+, (missed|not measured)" $run.stdout; then
            reason="signoff sim exited $status"
        elif [ -z "$said" ]; then
            reason="no result line"
        elif echo "$said" | grep -qi ": error\|void\|fail"; then
            reason=$(echo "$said" | cut -c1-160)
        elif [ -z "$figures" ]; then
            reason="no figure in the run log"
        fi

        if [ -n "$reason" ]; then
            failed=$((failed + 1))
            printf '%-10s %-12s %-28s %s\n' $bench $crossing FAILED "$reason" | tee -a $summary
        else
            echo "$figures" >> $summary
            echo "$bench $crossing: $(echo "$figures" | wc -l) figures"
        fi
        if [ -n "$rows" ]; then
            missed=$((missed + $(echo "$rows" | wc -l)))
            echo "$rows" | cut -c1-200 | while read -r text; do
                printf '%-10s %-12s %-28s %s\n' $bench $crossing ROW_NOT_MET "$text"
            done | tee -a $summary
        fi
    done
done

if [ $failed -ne 0 ] || [ $missed -ne 0 ]; then
    echo "$failed crossing runs failed, $missed rows not met" >&2
    exit 1
fi
