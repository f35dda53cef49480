#!/bin/sh
# the line bench's post step: figures of the run at lock and of the run 100 mV above it,
# both with the code times rescaled to a line delay of one period
set -e
for run in lock high; do
    target/release/kitlock figures --rescale "$SIGNOFF_DIR/crossings_$run.txt"
done
