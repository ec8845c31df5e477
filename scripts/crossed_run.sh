#!/bin/sh
# one bench at one crossed corner; the log keeps the commit and the exit status for the table
config=$1
bench=$2
corner=$3
mkdir -p build/crossed/logs
{
    echo "commit $(git describe --always --dirty)"
    signoff sim "$config" "$bench" --corner "$corner" --out "build/crossed/$bench.$corner" 2>&1
    echo "exit $?"
} > "build/crossed/logs/$bench.$corner.log"
