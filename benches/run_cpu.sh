# run_cpu FILE: prints run_cpu_s, the user and system CPU of every process the calling
# shell has waited for, from bash's own count, with FILE to hold it
run_cpu() {
    times > "$1"
    run_cpu_figure "$1"
}

run_cpu_figure() {
    awk 'function seconds(t,  m) {
             if (t !~ /^[0-9]+m[0-9]+(\.[0-9]+)?s$/) exit 1
             m = index(t, "m")
             return 60 * substr(t, 1, m - 1) + substr(t, m + 1, length(t) - m - 1) }
         NR == 2 { if (NF != 2) exit 1; total = seconds($1) + seconds($2); found = 1 }
         END { if (!found) exit 1; printf "run_cpu_s = %.1f\n", total }' "$1" \
        || { echo "run_cpu: no child CPU times in $1" >&2; return 1; }
}
