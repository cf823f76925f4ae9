#!/usr/bin/env bash
# OpenROAD reads a template's LEF after the kit's tech LEF:
#   checks/lef_openroad.sh LEF TEMPLATE_FILE [LOGDIR]
# Fails on any [ERROR] and on any [WARNING] (none is accepted: the LEF we write draws none,
# and OpenROAD reports even an undefined layer only as a warning), on ODB-0394 (our SITE
# dropped as a duplicate name), and unless what OpenROAD holds matches the file and the
# template: every MACRO and PIN read, the template's SITE at its size, every master on that
# site, a whole number of sites wide and one row high.
set -u
lef=$1 tfile=$2 log=${3:-build/lef}
: "${PDK_ROOT:=/opt/pdk}"
tlef=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
tag="LEF_OPENROAD $lef"
fail() { echo "$tag: FAIL ($*)"; exit 1; }
[ -s "$lef" ] || fail "no LEF"
[ -s "$tlef" ] || fail "no tech LEF $tlef"
q() { tclsh tcl/query.tcl "$tfile" "$@"; }
site=$(q site name) sw=$(q site width) h=$(q height) own=$(q site own) || fail "template $tfile unreadable"
# A template on the tech LEF's site (own 0) must not declare a SITE: OpenROAD would add a
# second, overlapping row set (or drop ours as a duplicate).
if [ "$own" = 0 ] && grep -q '^SITE ' "$lef"; then fail "own site declared, the template uses the tech's $site"; fi
mkdir -p "$log"
base=$(basename "$lef" .lef)
script=$log/$base.openroad.tcl out=$log/$base.openroad.log
cat > "$script" <<EOF
read_lef {$tlef}
read_lef {$(realpath "$lef")}
set dbu [[[ord::get_db] getTech] getDbUnitsPerMicron]
foreach lib [[ord::get_db] getLibs] {
    foreach s [\$lib getSites] { puts "LEFREAD site [\$lib getName] [\$s getName] [expr {[\$s getWidth] / double(\$dbu)}] [expr {[\$s getHeight] / double(\$dbu)}] [\$s getClass]" }
    foreach m [\$lib getMasters] {
        puts "LEFREAD master [\$lib getName] [\$m getName] [\$m getType] [expr {[\$m getWidth] / double(\$dbu)}] [expr {[\$m getHeight] / double(\$dbu)}] [[\$m getSite] getName] [llength [\$m getMTerms]]"
    }
}
puts "LEFREAD done"
EOF
openroad -exit -no_init "$script" > "$out" 2>&1 || fail "openroad exit $?, see $out"
grep -q '^LEFREAD done' "$out" || fail "no output, see $out"
grep -E '^\[(ERROR|WARNING)' "$out" && fail "errors or warnings above, see $out"
grep -F 'ODB-0394' "$out" && fail "duplicate site"
lib=$base
# What the file declares.
nmac=$(grep -c '^MACRO ' "$lef"); npin=$(grep -c '^ *PIN ' "$lef")
[ "$nmac" -gt 0 ] || fail "no MACRO in the file"
read -r gmac gpin < <(awk -v l=$lib '$1=="LEFREAD" && $2=="master" && $3==l { n++; p += $9 } END { print n+0, p+0 }' "$out")
[ "$gmac" -eq "$nmac" ] || fail "OpenROAD holds $gmac masters, the file has $nmac MACROs"
[ "$gpin" -eq "$npin" ] || fail "OpenROAD holds $gpin pins, the file has $npin"
awk -v l=$lib -v s=$site -v w=$sw -v h=$h -v own=$own '
    function eq(a, b) { return (a - b < 1e-6 && b - a < 1e-6) }
    $1=="LEFREAD" && $2=="site" && (own == 0 || $3==l) && $4==s { found = 1
        if (!eq($5, w) || !eq($6, h) || $7 != "CORE") { printf "site %s is %s x %s %s, template %s x %s CORE\n", s, $5, $6, $7, w, h; bad = 1 } }
    $1=="LEFREAD" && $2=="master" && $3==l {
        n = $6 / w
        if ($8 != s || !eq($7, h) || !eq(n, int(n + 0.5))) { printf "master %s: site %s, %s x %s\n", $4, $8, $6, $7; bad = 1 } }
    END { if (!found) { print "site " s " not read"; bad = 1 } exit bad }' "$out" || fail "site or master mismatch"
echo "$tag: PASS ($gmac masters, $gpin pins, site $site $sw x $h)"
