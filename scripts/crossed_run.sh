#!/bin/sh
# one bench at one crossed corner; the log keeps the commit and the exit status for the table
bench=$1
corner=$2
mkdir -p build/crossed/logs
{
    echo "commit $(git describe --always --dirty)"
    signoff sim crossed/coquina.toml "$bench" --corner "$corner" --out "build/crossed/$bench.$corner" 2>&1
    echo "exit $?"
} > "build/crossed/logs/$bench.$corner.log"
