#!/usr/bin/env bash
# ===========================================================================
# study.sh  Schematic runs of the swing study at the nine corners
# ===========================================================================

set -euo pipefail
root="$(cd "$(dirname "$0")/../.." && pwd)"
[ $# -ge 2 ] || { echo "usage: study.sh {link|replica|threshold|leakage} {kit|diag} [jobs]" >&2; exit 2; }
study="$1"
models="$2"
jobs="${3:-2}"
lib="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
out="$root/build/study/$study-$models"

case "$study" in link|replica|threshold|leakage) ;; *) echo "study.sh: unknown study $study" >&2; exit 2 ;; esac
case "$models" in kit|diag) ;; *) echo "study.sh: unknown models $models" >&2; exit 2 ;; esac
for cell in lsdown sigpad link; do
    [ -s "$root/build/netlist/$cell.spice" ] || { echo "study.sh: run make netlists first" >&2; exit 2; }
done

# ---------------------------------------------------------------------------
# Diagnostic diode card
# ---------------------------------------------------------------------------

# The kit's pd2nw card gives a series resistance of 600e-12 ohm per um2,
# which makes ngspice lose the pad current in rounding. The diagnostic set
# copies that one card into the run folder, outside the repository, with
# the resistance removed. Its figures are a diagnosis, never a sign-off.
diag_card() {
    awk '/^\.subckt +sky130_fd_pr__diode_pd2nw_05v5 /{on=1}
         on {print}
         on && /^\.ends/ {exit}' \
        "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice" \
    | sed -e 's/sky130_fd_pr__diode_pd2nw_05v5/diag_pd2nw/g' \
          -e 's/^\(+ *rs *= *\).*/\10/'
}

# ---------------------------------------------------------------------------
# Replica-timed variant
# ---------------------------------------------------------------------------

# The comparator watches a one-tenth copy of M16 and M17 on a one-tenth copy
# of the extracted pad load mix at tt (MIM and metal as MIM, both diodes at
# the pad's area to perimeter ratio), instead of the bond node.
replica() {
    sed -e 's/^\(xmc2 *ya *\)out /\1rep /' -e '/^\.ends/d' "$1"
    cat <<'CARD'
xrp   rep  g16  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.8  l=0.6
xrn   rep  g17  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.8  l=0.35
xrc   rep  VSS  sky130_fd_pr__cap_mim_m3_1  w=5.67  l=5.67
xrd1  VSS  rep  sky130_fd_pr__diode_pw2nd_05v5  area=16  perim=33.6
xrd2  rep  VDD  sky130_fd_pr__diode_pd2nw_05v5  area=16  perim=33.6
.ends lsdown
CARD
}

# ---------------------------------------------------------------------------
# One corner
# ---------------------------------------------------------------------------

run_corner() {
    local name="$1" process="$2" vdd="$3" temp="$4"
    local dir="$out/$name"
    rm -rf "$dir"; mkdir -p "$dir"; cd "$dir"
    printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > .spiceinit
    {
        echo "swing study $study $name"
        echo ".lib $lib $process"
        echo ".temp $temp"
        echo ".param vdd=$vdd"
        [ "$models" = diag ] && diag_card
        if [ "$study" = replica ]; then
            replica "$root/build/netlist/lsdown.spice"
        else
            cat "$root/build/netlist/lsdown.spice"
        fi
        cat "$root/build/netlist/sigpad.spice" "$root/build/netlist/link.spice"
        case "$study" in
            link|replica) cp "$root/benches/prbs.sp" .; sed 1d "$root/benches/link.sp" ;;
            threshold) sed 1d "$root/benches/study/threshold.sp" ;;
            leakage)   sed 1d "$root/benches/study/m16_leakage.sp" ;;
        esac
    } > run.sp
    [ "$models" = diag ] && sed -i 's/sky130_fd_pr__diode_pd2nw_05v5  area/diag_pd2nw area/' run.sp
    ngspice -b run.sp > run.log 2>&1 || { echo "$name: ngspice failed, see $dir/run.log"; return 1; }
    if [ "$study" = link ] || [ "$study" = replica ]; then
        SIGNOFF_DIR="$dir" python3 "$root/benches/swing.py" > figures.txt \
            || { echo "$name: no figures, see $dir"; return 1; }
    else
        grep -E '^[a-z_0-9]+ += ' run.log | sed 's/ *= */ = /' | awk '{print $1, "=", $3}' > figures.txt
        case "$study" in
            threshold) expected="trip_v ref_v offset_mv" ;;
            leakage)   expected="chosen_off_na chosen_on_ua short_off_na short_on_ua stack_off_na stack_on_ua long_off_na long_on_ua" ;;
        esac
        for figure in $expected; do
            grep -Eq "^$figure = [-+0-9.eE]+$" figures.txt \
                || { echo "$name: no figure $figure, see $dir/run.log"; return 1; }
        done
    fi
    echo "$name: $(tr '\n' ' ' < figures.txt)"
}
export -f run_corner diag_card replica
export root study models lib out

printf '%s\n' \
    "tt tt 1.20 27" "ss_cold ss 1.14 -40" "ss_hot ss 1.14 125" \
    "ff_cold ff 1.26 -40" "ff_hot ff 1.26 125" "sf_cold sf 1.14 -40" \
    "sf_hot sf 1.14 125" "fs_cold fs 1.26 -40" "fs_hot fs 1.26 125" \
| xargs -P "$jobs" -L 1 bash -c 'run_corner "$@"' _ | sort
