#!/bin/sh
# Writes tests/faults/replica_load_rhigh.patch from cells/replica.spice.
set -e
cd "$(dirname "$0")/../.."
tmp=$(mktemp -d)
mkdir -p $tmp/a/cells $tmp/b/cells
cp cells/replica.spice $tmp/a/cells/
python3 - $tmp/b/cells/replica.spice <<'PY'
import sys
t = open("cells/replica.spice").read()
old = ("XRLOAD0 vrepp load_mid vss rppd w=5u l=7.423u\n"
       "XRLOAD1 load_mid vrepn vss rppd w=5u l=7.423u\n")
assert old in t
t = t.replace(old, "XRLOAD vrepp vrepn vss rhigh w=2u l=1.013u\n")
open(sys.argv[1], "w").write(t)
PY
{
cat <<'HEAD'
Deliberate test bug: the replica's 800 Ohm load across its outputs is drawn in rhigh in place of rppd.
Sized at w = 2 um and l = 1.013 um, it reads the same 798 Ohm as the two rppd load units at 27 C in
the tt corner, but rhigh falls by about 2300 ppm/C where rppd rises by 170 ppm/C. The replica output
then loses about 11% against the main path from 0 to 100 C, the loop raises the swing code to make
it up, and the model bench's swing drift must go past its limit.

HEAD
(cd $tmp && diff -u a/cells/replica.spice b/cells/replica.spice | sed -e 's|^--- a/cells/replica.spice.*|--- a/cells/replica.spice|' -e 's|^+++ b/cells/replica.spice.*|+++ b/cells/replica.spice|') || true
} > tests/faults/replica_load_rhigh.patch.new
sed -i '/^diff -u/d' tests/faults/replica_load_rhigh.patch.new
printf 'diff --git a/cells/replica.spice b/cells/replica.spice\n' > $tmp/hdr
awk -v hdr="$(cat $tmp/hdr)" '/^--- a\/cells/{print hdr} {print}' tests/faults/replica_load_rhigh.patch.new > tests/faults/replica_load_rhigh.patch
rm tests/faults/replica_load_rhigh.patch.new
rm -r $tmp
