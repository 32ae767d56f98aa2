#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
copy="$root/build/without_trte"
run="$copy/build/signoff/funnel_sink.sim.step/spec/step/tt_vdd_1.8"

# COPY
rm -rf "$copy"
mkdir -p "$copy"
rsync -a --exclude /build/ --exclude /.venv "$root/" "$copy/"
ln -s "$(readlink -f "$root/.venv")" "$copy/.venv"

# PATCH AND DRAW
# The patch changes draw.py as well as the netlist, because the step bench simulates the
# extracted fs_trte. It must apply cleanly, so a tree that has drifted from it stops here.
cd "$copy"
patch -p1 --forward --quiet < patches/no_sink.patch
make layout
signoff extract signoff/core.toml fs_trte

# STEP
# signoff sim exits non-zero when a row misses its limit, which is the expected outcome
# without the sink, so the run is judged by its figures below. Every run empties the run
# folder first, so a figure found there comes from this run.
export PATH="$copy/.venv/bin:$PATH"
status=0
signoff sim signoff/funnel_sink.toml step --corner tt --at vdd=1.8 --samples 0 || status=$?

# FIGURES
# A failed measurement leaves no line for its figure, so a missing one stops the script.
for figure in release_us overshoot_mv; do
    line=$(grep -E "^$figure = " "$run/post.log" || true)
    if [ -z "$line" ]; then
        grep -E "^measure step: $figure" "$run/post.log" >&2 || true
        echo "without_trte: no $figure in $run/post.log" >&2
        exit 1
    fi
    echo "without TRTE sink, tt, VIN 1.8 V: $line"
done
echo "without_trte: signoff sim exited with $status"
