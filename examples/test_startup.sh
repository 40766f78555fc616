#!/usr/bin/env bash
set -euo pipefail

# The example start-up against an install made by make install, built with pkg-config alone
run=$1
model=$2
params=$3
failures=0
passes=0
expect() {
    if [ "$1" = "$2" ]; then
        passes=$((passes + 1))
        echo "pass: $3"
    else
        failures=$((failures + 1))
        echo "FAIL: $3: got '$1', want '$2'"
    fi
}
figure() { sed -n "s/^$1 = //p" "$2"; }
within() { awk -v a="$1" -v b="$2" -v t="$3" 'BEGIN { d = a - b; if (d < 0) d = -d; print (a != "" && b != "" && d <= t) ? "yes" : "no" }'; }

# INSTALLED FILES
prefix=$run/prefix
for file in lib/libsamdip_model.a lib/pkgconfig/samdip-model.pc include/samdip/synthesizer.hpp \
        include/samdip/logic.hpp include/samdip/model.hpp; do
    expect "$(test -s "$prefix/$file" && echo present)" present "installed $file"
done
expect "$(cat "$prefix"/include/samdip/*.hpp | grep -c -i -E '^ *# *include.*(verilated|Vsamdip)' || true)" 0 \
    "no public header includes a Verilated header"
stage=$run/stage/opt/samdip
expect "$(test -s "$stage/lib/libsamdip_model.a" && test -s "$stage/include/samdip/synthesizer.hpp" && echo staged)" \
    staged "DESTDIR stages the files under the prefix"
expect "$(sed -n 's/^prefix=//p' "$stage/lib/pkgconfig/samdip-model.pc")" /opt/samdip "staged pc file names the prefix without DESTDIR"

# BUILD AGAINST THE INSTALL
# The source is copied out of the tree, so that only the installed headers can be found
export PKG_CONFIG_PATH=$prefix/lib/pkgconfig
flags=$(pkg-config --cflags --libs samdip-model)
mkdir -p "$run/example"
cp examples/startup.cpp "$run/example/"
${CXX:-g++} -std=c++17 -O2 -Wall -Wextra -pedantic "$run/example/startup.cpp" $flags -o "$run/example/startup"
expect "$(grep -c -i verilator <<< "$flags" || true)" 0 "pkg-config flags need no Verilator headers"

# RUN
"$run/example/startup" "$params" > "$run/example/startup.txt"
"$model" startup --params "$params" > "$run/example/reference.txt"
cat "$run/example/startup.txt"
out=$run/example/startup.txt
ref=$run/example/reference.txt
expect "$(figure locked "$out")" 1 "the example locks"
for name in band trim kcal; do
    expect "$(figure "$name" "$out")" "$(figure "$name" "$ref")" "$name as samdip-model startup"
done
# Both take the enable on the edge before BIAS, so the start-ups match to within a few cycles
expect "$(within "$(figure time_to_locked_us "$out")" "$(figure time_to_locked_us "$ref")" 0.05)" yes \
    "time to locked within 50 ns of samdip-model startup's"
expect "$(within "$(figure clk_i_mhz "$out")" 1600 0.01)" yes "clk_i at 1600 MHz"
expect "$(figure iq_spacing_deg "$out")" 90.000 "I/Q spacing 90 degrees"
expect "$(within "$(figure iq_spacing_ps "$out")" 156.25 0.01)" yes "I/Q spacing 156.25 ps"

# A missing file fails with its name
if "$run/example/startup" "$run/no_such.params" > /dev/null 2> "$run/example/missing.txt"; then
    expect accepted refused "missing parameter file"
else
    expect "$(grep -c 'no_such.params: cannot open' "$run/example/missing.txt")" 1 "missing parameter file named"
fi

echo "library: $passes passed, $failures failed"
[ "$failures" -eq 0 ]
