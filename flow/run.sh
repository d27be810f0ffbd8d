#!/usr/bin/env bash
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
work="$project/build/flow"
mkdir -p "$work"

# ORFS writes some files into its working folder, so it runs in ours.
cd "$work"
orfs=(make -f "${FLOW_HOME:?needs the OpenROAD flow scripts}/Makefile"
  DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# ORFS targets given on the command line run alone, on the folder as it is.
if (($#)); then
  exec "${orfs[@]}" "$@"
fi

# The bench reads figures from standard output, so the flow's own output goes to the log.
rm -rf logs objects reports results
if ! python3 "$project/flow/word_enable.py" > flow.log 2>&1; then
  cat flow.log >&2
  exit 1
fi
if ! "${orfs[@]}" finish >> flow.log 2>&1; then
  tail -n 40 flow.log >&2
  echo "flow: failed, see $work/flow.log" >&2
  exit 1
fi
