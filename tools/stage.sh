#!/usr/bin/env bash
# Run one stage of the flow and record its time
set -uo pipefail
name=$1
shift
mkdir -p build
start=$(date +%s)
echo "stage $name: started"
"$@"
status=$?
seconds=$(( $(date +%s) - start ))
printf '%-10s %5d s  exit %d\n' "$name" "$seconds" "$status" >> build/stages.txt
echo "stage $name: $seconds s, exit $status"
exit $status
