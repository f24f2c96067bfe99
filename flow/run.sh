#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  the logic's ORFS flow, then its timing, DRC and LVS
# ------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

project=$PWD
work=$project/build/flow
results=$work/results/sky130hd/pll_logic/base
logs=$work/logs/sky130hd/pll_logic/base
check=$work/check
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
magicrc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
netgen_setup=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
cell_spice=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

fail() { echo "run.sh: $*" >&2; exit 1; }

# the figure after "name =" on a line of a log, or a failure naming the log
figure() {
  local value
  value=$(awk -v name="$1" '$1 == name && $2 == "=" {v = $3} END {print v}' "$2")
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no $1 in ${2#$project/}"
  echo "$value"
}

# ------------------------------------------------------------------------------
# flow
# ------------------------------------------------------------------------------
rm -rf "$work"
mkdir -p "$check"

if ! /usr/bin/time -f "%e %U %S" -o "$work/flow.time" \
     make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work" \
     > "$work/flow.log" 2>&1; then
  tail -15 "$work/flow.log" | sed 's/^/# flow: /'
  fail "the ORFS flow failed (build/flow/flow.log)"
fi
for file in 6_final.odb 6_final.gds 6_final.v 6_final.spef; do
  [ -s "$results/$file" ] || fail "the flow wrote no $file"
done
read -r wall user system < <(tail -1 "$work/flow.time")
echo "# flow: $wall s wall, $(awk -v u="$user" -v s="$system" 'BEGIN {print u + s}') s CPU"

# ------------------------------------------------------------------------------
# timing: setup at the slow corner, hold at the fast one
# ------------------------------------------------------------------------------
cat > "$check/timing.tcl" <<'EOF'
if {[catch {
    read_liberty $::env(TIMING_LIB)
    read_db $::env(RESULTS)/6_final.odb
    set ::clock_tree_built 1
    read_sdc $::env(SDC)
    set_timing_derate -early 0.95
    set_timing_derate -late  1.05
    read_spef $::env(RESULTS)/6_final.spef

    # loaded nets that the SPEF leaves out
    with_output_to_variable report { report_parasitic_annotation -report_unannotated }
    set loaded 0
    foreach line [split $report "\n"] {
        set pin [string trim $line]
        if {![string match */* $pin]} continue
        set net [get_nets -quiet -of_objects [get_pins $pin]]
        if {$net ne "" && [llength [get_pins -quiet -of_objects $net]]
                          + [llength [get_ports -quiet -of_objects $net]] > 1} { incr loaded }
    }
    puts "unannotated_loaded = $loaded"

    # an unconstrained design reports an infinite slack
    foreach {name side} {setup_slack -max hold_slack -min} {
        set slack [worst_slack $side]
        if {abs($slack) > 1e3} { error "no constrained path for $name ($slack)" }
        puts "$name = [format %.4f $slack]"
    }
    report_checks -path_delay max -format end -group_path_count 1
    report_checks -path_delay min -format end -group_path_count 1
} message]} {
    puts stderr $message
    exit 1
}
EOF

for corner in slow fast; do
  lib=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib
  [ $corner = fast ] && lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib
  TIMING_LIB=$lib RESULTS=$results SDC=$project/flow/pll_logic.sdc \
    openroad -no_init -no_splash -exit "$check/timing.tcl" > "$check/timing_$corner.log" 2>&1 \
    || { tail -5 "$check/timing_$corner.log"; fail "OpenSTA failed at the $corner corner"; }
  loaded=$(figure unannotated_loaded "$check/timing_$corner.log")
  [ "$loaded" = 0 ] || fail "$loaded loaded nets have no parasitics at the $corner corner"
done
echo "# parasitics: 6_final.spef, the flow's OpenRCX extraction; 5 % derate early and late"
echo "setup_slack_ns = $(figure setup_slack "$check/timing_slow.log")"
echo "hold_slack_ns = $(figure hold_slack "$check/timing_fast.log")"

# ------------------------------------------------------------------------------
# DRC: the detailed router's count and Magic's
# ------------------------------------------------------------------------------
route_drc=$(grep -o 'Number of violations = [0-9]*' "$logs/5_2_route.log" | tail -1 | awk '{print $NF}')
[[ $route_drc =~ ^[0-9]+$ ]] || fail "no violation count in the detailed route's log"

cat > "$check/drc.tcl" <<EOF
gds read $results/6_final.gds
load pll_logic
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
set count 0
foreach {why boxes} [drc listall why] {
    puts "# magic: [llength \$boxes] \$why"
    incr count [llength \$boxes]
}
puts "magic_drc = \$count"
quit -noprompt
EOF
(cd "$check" && magic -dnull -noconsole -rcfile "$magicrc" drc.tcl < /dev/null > drc.log 2>&1) \
  || fail "Magic's DRC failed (build/flow/check/drc.log)"
magic_drc=$(figure magic_drc "$check/drc.log")
grep '^# magic:' "$check/drc.log" | head -20 || true

echo "route_drc_errors = $route_drc"
echo "magic_drc_errors = $magic_drc"
echo "drc_errors = $((route_drc + magic_drc))"

# ------------------------------------------------------------------------------
# LVS: Magic's extraction against the final netlist
# ------------------------------------------------------------------------------
# 6_final.v has no supply pins, so Netgen would leave each cell's supplies
# apart. The same netlist is written again with them from 6_final.odb, and its
# instances are compared with 6_final.v's first.
cat > "$check/netlist.tcl" <<EOF
read_liberty $liberty/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $results/6_final.odb
set physical {}
foreach lib [[ord::get_db] getLibs] {
    foreach master [\$lib getMasters] {
        if {[get_lib_cells -quiet */[\$master getName]] eq ""} { lappend physical [\$master getName] }
    }
}
write_verilog -include_pwr_gnd -remove_cells \$physical $check/pll_logic_pg.v
EOF
openroad -no_init -no_splash -exit "$check/netlist.tcl" > "$check/netlist.log" 2>&1 \
  || fail "the netlist with supplies was not written (build/flow/check/netlist.log)"
instances() { awk '$1 ~ /^sky130_fd_sc_hd__/ {print $1, $2}' "$1" | sort; }
cmp -s <(instances "$results/6_final.v") <(instances "$check/pll_logic_pg.v") \
  || fail "the netlist with supplies differs from 6_final.v in its instances"

cat > "$check/extract.tcl" <<EOF
gds read $results/6_final.gds
load pll_logic
select top cell
extract no all
extract do local
extract unique
extract all
ext2spice lvs
ext2spice -o $check/pll_logic.spice pll_logic.ext
quit -noprompt
EOF
(cd "$check" && magic -dnull -noconsole -rcfile "$magicrc" extract.tcl < /dev/null > extract.log 2>&1) \
  || fail "Magic's extraction failed (build/flow/check/extract.log)"
[ -s "$check/pll_logic.spice" ] || fail "Magic wrote no extracted netlist"

cat > "$check/lvs.tcl" <<EOF
set layout [readnet spice $check/pll_logic.spice]
set source [readnet spice $cell_spice]
readnet verilog $check/pll_logic_pg.v \$source
lvs "\$layout pll_logic" "\$source pll_logic" $netgen_setup $check/lvs.report -json
EOF
(cd "$check" && netgen -batch source lvs.tcl > lvs.log 2>&1) \
  || fail "Netgen failed (build/flow/check/lvs.log)"
[ -s "$check/lvs.json" ] || fail "Netgen wrote no lvs.json"

# mismatched nets and devices of each class, bad nets, elements, pins and properties
python3 - "$check/lvs.json" "$check/lvs.report" <<'EOF'
import itertools, json, sys
circuits = json.load(open(sys.argv[1]))
errors = 0
for circuit in circuits:
    if "nets" in circuit:
        errors += abs(circuit["nets"][0] - circuit["nets"][1])
    if "devices" in circuit:
        layout, source = (dict(side) for side in circuit["devices"])
        errors += sum(abs(layout.get(name, 0) - source.get(name, 0)) for name in layout.keys() | source.keys())
    errors += len(circuit.get("badnets", [])) + len(circuit.get("badelements", []))
    errors += len(circuit.get("properties", []))
    if "pins" in circuit and "name" in circuit:
        pairs = itertools.zip_longest(*circuit["pins"], fillvalue="(no pin)")
        errors += sum(1 for a, b in pairs if a != b or "no matching pin" in a)
report = open(sys.argv[2]).read()
if "Final result" not in report:
    sys.exit("run.sh: Netgen's report has no final result")
if errors == 0 and "Circuits match uniquely" not in report.split("Final result")[-1]:
    print("# lvs: no mismatch counted, but Netgen's final result is not a unique match")
    errors = 1
print(f"lvs_errors = {errors}")
EOF
