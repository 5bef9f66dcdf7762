#!/bin/bash
# Record runs, three at a time

# A job is a line NAME [VAR=VALUE ...] -- CONFIG BENCH [OPTIONS] on standard input.
set -u
if [ $# -ne 1 ]; then
    echo "usage: records/sim.sh FOLDER < jobs" >&2
    exit 2
fi
export record_folder=$1
parallel=${RECORD_JOBS:-3}
if ! [[ $parallel =~ ^[123]$ ]]; then
    echo "sim: RECORD_JOBS must be 1, 2 or 3" >&2
    exit 2
fi
rm -rf "$record_folder"
mkdir -p "$record_folder"

# run one job
job() {
    local name=$1
    shift
    local settings=()
    while [ $# -gt 0 ] && [ "$1" != "--" ]; do
        settings+=("$1")
        shift
    done
    if [ $# -lt 3 ]; then
        echo "sim: job $name has no configuration and bench" >&2
        touch "$record_folder/$name.failed"
        return
    fi
    shift
    echo "sim: $name started"
    if env "${settings[@]}" signoff sim -j 1 "$@" --out "$record_folder/$name" > "$record_folder/$name.log" 2>&1; then
        echo "sim: $name done"
    else
        echo "sim: $name failed, see $record_folder/$name.log"
        touch "$record_folder/$name.failed"
    fi
}
export -f job

# Run the jobs and count the failures. Trailing blanks are stripped first,
# because xargs -L joins a line that ends in one to the next.
sed 's/[[:space:]]*$//' | grep -v '^$' | xargs -P "$parallel" -L 1 bash -c 'job "$@"' job
jobs=$(find "$record_folder" -maxdepth 1 -name '*.log' | wc -l)
failed=$(find "$record_folder" -maxdepth 1 -name '*.failed' | wc -l)
echo "sim: $jobs runs, $failed failed"
if [ "$jobs" -eq 0 ] || [ "$failed" -ne 0 ]; then
    exit 1
fi
