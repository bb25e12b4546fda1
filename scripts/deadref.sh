#!/usr/bin/env bash
# Power-up of a copy whose start-up aids are disabled
set -euo pipefail
cd "$(dirname "$0")/.."
folder=build/deadref
rm -rf "$folder"
mkdir -p "$folder"

# Copy the netlists and apply the deliberate test bug
cp -r spice "$folder/spice"
patch -s -d "$folder" -p1 < tests/cases/deadref.patch
# Simulate the drawn leaves from the patched schematics, since the bug is in their netlists
sed -e "s#^schematic = \"spice/{cell}.spice\"#schematic = \"$folder/spice/{cell}.spice\"#" \
    -e "/^# Drawn leaves/,/^# end of drawn leaves/d" \
    signoff/ikat.toml > "$folder/ikat.toml"
! grep -q "^layout = " "$folder/ikat.toml" || { echo "deadref: the copy still simulates a drawn leaf"; exit 1; }
grep -q "$folder/spice" "$folder/ikat.toml" || { echo "deadref: could not point the configuration at the copy"; exit 1; }
printf '\n[[bench]]\nname = "deadref"\ndeck = "benches/deadref.sp"\n' >> "$folder/ikat.toml"

# Run each corner; where the reference rests dead, por_n must stay low
status=0
shown=0
for corner in tt slow_cold fast_hot; do
    echo "deadref: $corner"
    if ! signoff sim "$folder/ikat.toml" deadref --corner "$corner" --samples 0 -j 1 --out "$folder/$corner" \
            > "$folder/$corner.log" 2>&1; then
        echo "deadref: $corner did not run; see $folder/$corner.log"
        status=1
        continue
    fi
    line=$(grep -E "^deadref $corner" "$folder/$corner.log" || true)
    echo "$line"
    verdict=$(python3 - "$line" <<'PY'
import re, sys
figures = dict(re.findall(r"(\w+)=([-0-9.e+]+)", sys.argv[1]))
needed = ("por_max_v", "vbg_end_v", "ready_end_v")
if any(name not in figures for name in needed):
    print("failed: the run printed no figures")
    sys.exit()
por, vbg, ready = (float(figures[name]) for name in needed)
if vbg > 0.3:
    print(f"not shown: the reference started anyway in the patched copy (vbg {vbg:.3f} V)")
elif por > 0.12:
    print(f"failed: por_n rose to {por:.3f} V with a dead reference")
else:
    print(f"shown: por_n stayed at or below {por * 1e3:.1f} mV with vbg at {vbg * 1e3:.1f} mV and ready at {ready:.2f} V")
PY
)
    echo "deadref: $corner $verdict"
    case "$verdict" in
        shown*) shown=$((shown + 1)) ;;
        failed*) status=1 ;;
    esac
done

# Fail unless some corner showed a dead reference held in reset
if [ "$shown" -eq 0 ]; then
    echo "deadref: no corner rested with a dead reference, so nothing was shown"
    status=1
fi
exit $status
