#!/usr/bin/env bash
# Makes the ngspice raw files that tests/test_rawfile.py reads. Run from anywhere:
#   bash tests/cases/make_rc_cases.sh
# Writes, beside this script:
#   rc_tran_binary.ngraw rc_tran_ascii.ngraw   transient, 26 points (rc.cir, .control write)
#   rc_ac_binary.ngraw   rc_ac_ascii.ngraw     AC, 17 points, complex (rc.cir)
#   rc_two_binary.ngraw                        two plots from ngspice -b -r (rc_two.cir): AC, then transient
#   rc_two_interp.ngraw                        the same deck with .options interp: ngspice 45 then writes
#                                              every time step but a header with the resampled point count
#                                              (26 of 69), a file the reader must refuse
# One thread (.spiceinit in a scratch folder); no random sources, so nothing needs a seed.
set -euo pipefail
here="$(cd "$(dirname "$0")" && pwd)"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT
printf 'set num_threads=1\n' > "$work/.spiceinit"
cp "$here/rc.cir" "$here/rc_two.cir" "$work/"
sed 's/^\.tran /.options interp\n.tran /' "$here/rc_two.cir" > "$work/rc_two_interp.cir"
cd "$work"
ngspice -b rc.cir > rc.out 2>&1
ngspice -b -r rc_two_binary.ngraw rc_two.cir > rc_two.out 2>&1
ngspice -b -r rc_two_interp.ngraw rc_two_interp.cir > rc_two_interp.out 2>&1
cp rc_tran_binary.ngraw rc_tran_ascii.ngraw rc_ac_binary.ngraw rc_ac_ascii.ngraw \
   rc_two_binary.ngraw rc_two_interp.ngraw "$here/"
ls -l "$here"/*.ngraw
