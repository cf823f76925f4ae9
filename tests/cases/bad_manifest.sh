#!/usr/bin/env bash
# A damaged manifest beside inv_1's other files must stop `tcl/cells.tcl check` with the message
# its "# expect:" line states (naming the cell and the field). "# remove: FILE" deletes one of
# the cell's files, "# folder: NAME" names the folder otherwise. With "clean" the same harness
# on inv_1's own manifest must pass (the harness itself is not what fails).
#   tests/cases/bad_manifest.sh tests/cases/bad_manifests/CASE.tcl | clean
set -u
cd "$(dirname "$0")/../.."
f=$1; name=$(basename "$f" .tcl)
d=build/tests/manifests/$name; rm -rf "$d"
if [ "$f" = clean ]; then folder=inv_1; src=cells/inv_1/manifest.tcl; want=""
else
    folder=$(sed -n 's/^# folder: //p' "$f"); folder=${folder:-inv_1}; src=$f
    want=$(sed -n 's/^# expect: //p' "$f")
    [ -n "$want" ] || { echo "ERROR: $f has no '# expect:' line"; exit 2; }
fi
mkdir -p "$d/$folder"
# The tap cell comes along: a cells folder needs exactly one.
cp cells/inv_1/layout.tcl cells/inv_1/schematic.spice cells/inv_1/model.v "$d/$folder/"
cp -r cells/tap_1 "$d/"
cp "$src" "$d/$folder/manifest.tcl"
rm_file=$([ "$f" = clean ] || sed -n 's/^# remove: //p' "$f")
[ -z "$rm_file" ] || rm "$d/$folder/$rm_file"
msg=$(DS_CELLS_DIR=$d tclsh tcl/cells.tcl check 2>&1); rc=$?
echo "$msg"
if [ "$f" = clean ]; then [ $rc -eq 0 ] && echo "clean manifest accepted"; exit $rc; fi
[ $rc -ne 0 ] || { echo "FAIL: accepted"; exit 1; }
grep -qF -- "$want" <<< "$msg" || { echo "FAIL: message lacks '$want'"; exit 1; }
echo "rejected with: $want"
