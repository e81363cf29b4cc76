#!/usr/bin/env bash
# Sequencer from RTL to GDS on ihp-sg13g2 with the stock OpenROAD-flow-scripts, then its figures
set -uo pipefail

fail() {
    echo "flow: $*" >&2
    exit 1
}

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
pdk_root=${PDK_ROOT:-/opt/pdk}
python_drc=${PYTHON_EXE:-/opt/eda/bin/python}
work=${SIGNOFF_DIR:-$root/build/flow_work}
work=$(mkdir -p "$work" && cd "$work" && pwd) || fail "can't make the work folder $work"

[ -f "$flow_home/Makefile" ] || fail "no OpenROAD-flow-scripts at $flow_home (set FLOW_HOME)"
platform=$flow_home/platforms/ihp-sg13g2
deck=$pdk_root/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
[ -f "$deck" ] || fail "no KLayout DRC deck at $deck (set PDK_ROOT)"
for tool in make openroad yosys klayout iverilog vvp python3 "$python_drc"; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done

# Yosys's abc hangs on a long TMPDIR when TERM is unset, as it is in CI.
export TMPDIR=/tmp
# The flow shares CI's cores with the ngspice benches.
export NUM_CORES=2

rm -rf "$work/orfs" "$work/drc" "$work/conversion"
mkdir -p "$work/orfs" "$work/drc" "$work/conversion"
results=$work/orfs/results/ihp-sg13g2/sequencer/base

# Flow
make -C "$work/orfs" -f "$flow_home/Makefile" FLOW_HOME="$flow_home" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" > "$work/orfs.log" 2>&1 ||
    fail "OpenROAD-flow-scripts stopped ($(grep -m1 -E 'ERROR|Error' "$work/orfs.log" || tail -n1 "$work/orfs.log"))"
for file in 6_final.odb 6_final.spef 6_final.v 6_final.gds; do
    [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# Activity of one conversion, simulated on the routed netlist
(
    cd "$work/conversion" &&
    iverilog -g2012 -o conversion.vvp "$root/flow/conversion_tb.sv" "$results/6_final.v" \
        "$platform/verilog/sg13g2_stdcell.v" > iverilog.log 2>&1 &&
    vvp -n conversion.vvp > vvp.log 2>&1
) || fail "the conversion on the routed netlist failed ($(tail -n1 "$work/conversion/vvp.log" 2> /dev/null))"
grep -q '^conversion_tb: word' "$work/conversion/vvp.log" || fail "the conversion on the routed netlist gave no word"

# Timing at each corner alone, then area, antennas and power at the typical one
for corner in slow fast typical; do
    case $corner in
        slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
        typical) lib=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib ;;
    esac
    vcd=()
    if [ "$corner" = typical ]; then
        vcd=(FLOW_VCD="$work/conversion/conversion.vcd" FLOW_VCD_SCOPE=conversion_tb/dut)
    fi
    env FLOW_LIB="$lib" FLOW_ODB="$results/6_final.odb" FLOW_SDC="$root/flow/sequencer.sdc" \
        FLOW_SPEF="$results/6_final.spef" "${vcd[@]}" \
        openroad -exit -no_init -threads 1 "$root/flow/corner.tcl" > "$work/$corner.log" 2>&1 ||
        fail "openroad stopped at the $corner corner ($(grep -m1 -E 'ERROR|Error' "$work/$corner.log"))"
done

# KLayout DRC. Density is left out: the sequencer is one block of the converter, and the
# density rules bind the filled chip.
"$python_drc" "$deck" --path="$results/6_final.gds" --topcell=sequencer --run_dir="$work/drc" \
    --mp=1 --no_density > "$work/drc.log" 2>&1
echo $? > "$work/drc/exit_code"

python3 "$root/flow/reports.py" "$work"
