#!/usr/bin/env bash
# Stock OpenROAD flow of the test sequencer
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh WORK_FOLDER" >&2
    exit 2
fi
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
for tool in make yosys openroad klayout magic python3; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"

results=$work/results/sky130hd/bias_seq/base
logs=$work/logs/sky130hd/bias_seq/base
reports=$work/reports/sky130hd/bias_seq/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
start=$(date +%s)

# run the stock flow from a clean folder
echo "== flow in $work"
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
# Drop a calling make's job server, whose parallel jobs break the flow's order of steps.
env -u MAKEFLAGS -u MFLAGS make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "flow failed, see $work/flow.log" >&2; exit 1; }
echo "flow done in $(( $(date +%s) - start )) s"

# time the final database at both corners
echo "== timing at the slow and fast corners, 5% derate"
SLOW_LIB=$liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib FAST_LIB=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib \
RESULTS=$results openroad -no_init -exit -threads 2 "$root/flow/report.tcl" > "$work/timing.log" 2>&1 \
    || { tail -20 "$work/timing.log"; echo "timing report failed" >&2; exit 1; }

# check the final GDS with the kit's Magic deck
echo "== Magic DRC of the final GDS"
cat > "$work/magic_drc.tcl" <<MAGIC
gds read $results/6_final.gds
load bias_seq
select top cell
puts "magic instances = [llength [cellname list childinst bias_seq]]"
drc euclidean on
drc style drc(full)
drc check
drc catchup
puts "magic drc count = [drc list count total]"
drc count
quit -noprompt
MAGIC
(cd "$work" && magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" magic_drc.tcl) \
    > "$work/magic_drc.log" 2>&1 || { tail -20 "$work/magic_drc.log"; echo "Magic DRC failed" >&2; exit 1; }

# figures
python3 "$root/flow/figures.py" --timing "$work/timing.log" --route-log "$logs/5_2_route.log" \
    --route-report "$reports/5_route_drc.rpt" --magic "$work/magic_drc.log"
echo "flow and checks done in $(( $(date +%s) - start )) s"
