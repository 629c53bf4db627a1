#!/bin/sh
# Level loop of the plan's load (the readout core as first drawn), one corner a run.
set -e
here=$(cd "$(dirname "$0")" && pwd)
process=$1 temp=$2
folder=$here/runs/plan_load/${process}_${temp}
mkdir -p "$folder"
cd "$folder"
cp "$here"/plan_loop.sp "$here"/plan_psrr.sp "$here"/core_plan.spice .
printf '.lib %s/sky130A/libs.tech/combined/sky130.lib.spice %s\n.temp %s\n' "${PDK_ROOT:-/opt/pdk}" "$process" "$temp" > corner.inc
figures=$(for deck in plan_loop plan_psrr; do ngspice -b $deck.sp 2>&1 | grep -E "^(dc_gain_db|ugf|pm|rej_1k|rej_dc) " | awk "{print \$1\"=\"\$3}"; done | tr "\n" " ")
echo "$process $temp $figures"
