#!/bin/sh
# Writes magic_ext.txt (Magic's flat.ext) and flat.spice of the joiner's
# test cell from netlist.spice:
# Magic's node names in place of the netlist's, and one .ext device a finger
# at the lower-left corner of its gate box in devices.txt (0.005 um units).
cd "$(dirname "$0")"
sed -e 's/\bout\b/a_10_10#/g; s/\bin\b/label1x/g; s/\bVSS\b/label0x/g; s/\bVDD\b/label2x/g' \
    -e 's/\btail\b/a_20_20#/g; s/\bbias\b/a_30_30#/g; s/\bx\b/a_40_40#/g; s/\bg2\b/a_50_50#/g' \
    -e 's/extracted by Magic/as Magic names it, written by generate.sh from netlist.spice/' netlist.spice | grep -v '^Cw\|^\.subckt\|^\.ends' > flat.spice

ext() {
    x=$(awk "BEGIN {print int($2 / 0.005 + 0.5)}")
    echo "device msubckt $1 $x 0 $((x + 1)) 1 l=$4 w=$3 \"$5\" \"$6\" $4 0 \"$7\" $3 100,20 \"$8\" $3 100,20"
}
{
    echo "# written by generate.sh: one device a finger of netlist.spice"
    echo "timestamp 1"
    echo "version 8.3"
    echo "tech ihp-sg13g2"
    echo "scale 1000 1 0.5"
    ext sg13_lv_nmos 72 200 26 label0x a_50_50# a_40_40# label0x
    ext sg13_lv_nmos 0 200 26 label0x label1x a_10_10# label0x
    ext sg13_lv_nmos 1 200 26 label0x label1x label0x a_10_10#
    ext sg13_lv_nmos 2 200 26 label0x label1x a_10_10# label0x
    ext sg13_lv_nmos 3 200 26 label0x label1x label0x a_10_10#
    ext sg13_lv_nmos 5 200 26 label0x label0x a_10_10# label0x
    for x in 10 11 20 21 30 31; do
        ext sg13_lv_nmos $x 400 100 label0x a_30_30# a_20_20# label0x
    done
    ext sg13_lv_nmos 40 200 26 label0x label0x label0x label0x
    ext sg13_lv_nmos 42 200 26 label0x label0x label0x label0x
    ext sg13_lv_pmos 50 400 100 label2x a_30_30# a_30_30# label2x
    ext sg13_lv_pmos 51 400 100 label2x a_30_30# label2x a_30_30#
    for x in 60 61 70 71; do
        ext sg13_lv_nmos $x 200 26 label0x a_50_50# a_40_40# label0x
    done
    echo 'device rsubckt rppd 900 0 901 1 w=100 l=400 "label0x" "a_10_10#" 0 0 "label2x" 100 0 "label0x" 100 0'
} > magic_ext.txt
printf "# written by generate.sh\nUNIT 0.005\n" > extract.log
