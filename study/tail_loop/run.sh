#!/bin/sh
# Tail level loop at schematic level, one corner a run, one ngspice thread each.
# Arguments: Mt W, L and fingers, M8 W and L, compensation W (L = 10, 4 fingers), Mp W, then the corner.
set -e
here=$(cd "$(dirname "$0")" && pwd)
wt=$1 lt=$2 nft=$3 w8=$4 l8=$5 wc=$6 mp=$7 process=$8 temp=$9
folder=$here/runs/wt${wt}_lt${lt}_w8${w8}_wc${wc}_mp${mp}/${process}_${temp}
mkdir -p "$folder"
cd "$folder"
cp "$here"/op.sp "$here"/loop.sp "$here"/psrr.sp "$here"/ring.sp .
sed "s/XMp pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 /XMp pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=$mp /" "$here"/core_tail.spice > core_tail.spice
printf '.lib %s/sky130A/libs.tech/combined/sky130.lib.spice %s\n.temp %s\n' "${PDK_ROOT:-/opt/pdk}" "$process" "$temp" > corner.inc
printf '.param wt=%s lt=%s nft=%s w8=%s l8=%s wc=%s lc=10 nfc=4\n' "$wt" "$lt" "$nft" "$w8" "$l8" "$wc" > params.inc
figures=$(for deck in op loop psrr ring; do ngspice -b $deck.sp 2>&1 | grep -E "^(v\(col_n\)|icol|gdb|dc_gain_db|ugf|pm|rej_1k|rej_worst|ring_pct) " | awk '{print $1"="$3}'; done | tr '\n' ' ')
echo "$process $temp $figures"
