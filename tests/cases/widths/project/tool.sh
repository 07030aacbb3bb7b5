#!/bin/sh
# Stand-in retargeter: the cell is its source.
cat "$1" > "$2"
