#!/bin/sh
# ------------------------------------------------------------------------------
# check.sh    test suites, CI sample, own checks and signoff run
# ------------------------------------------------------------------------------

status=0
counts="0 passed, 1 failed"
step() {
    printf '\n== %s (%s)\n' "$1" "$(date -u +%H:%M:%S)"
}

mkdir -p build
step "test suites"
start=$(date +%s)
if tclsh8.6 tests/all.tcl > build/tests.log 2>&1; then :; else status=1; fi
cat build/tests.log
line=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' build/tests.log | tail -n 1)
[ -n "$line" ] && counts=$line || status=1
rm -f build/tests.log
echo "test suites took $(( $(date +%s) - start )) s"

step "extracted netlists against a fresh signoff extract: bin/abceff check extracted"
start=$(date +%s)
bin/abceff check extracted || status=1
echo "extraction check took $(( $(date +%s) - start )) s"

step "CI sample: bin/abceff sample into build/liberty"
start=$(date +%s)
bin/abceff sample ${1:+-jobs "$1"} || status=1
echo "CI sample took $(( $(date +%s) - start )) s"

step "all-state check of the a221oi_2 sample: bin/abceff check states"
start=$(date +%s)
bin/abceff check states ${1:+-jobs "$1"} || status=1
echo "all-state check took $(( $(date +%s) - start )) s"

step "OpenSTA pi of the SPEF fixtures: bin/abceff check spef"
start=$(date +%s)
bin/abceff check spef || status=1
echo "SPEF check took $(( $(date +%s) - start )) s"

step "MAC maps, mapping check and proof: bin/abceff check mac"
start=$(date +%s)
bin/abceff check mac || status=1
echo "MAC check took $(( $(date +%s) - start )) s"

step "case nets drawn afresh against tests/cases/nets: bin/abceff check nets"
start=$(date +%s)
bin/abceff check nets ${1:+-jobs "$1"} || status=1
echo "case-net check took $(( $(date +%s) - start )) s"

step "playback sample and the pi of the fixture chain: bin/abceff playback -sample 1"
start=$(date +%s)
bin/abceff playback -sample 1 ${1:+-jobs "$1"} || status=1
bin/abceff check playback ${1:+-jobs "$1"} || status=1
echo "playback took $(( $(date +%s) - start )) s"

step "verdict sample, own and kit tables: bin/abceff verdict -sample 1"
start=$(date +%s)
bin/abceff verdict -sample 1 ${1:+-jobs "$1"} || status=1
echo "verdict took $(( $(date +%s) - start )) s"

step "trust ratios and histograms of the verdict sample: bin/abceff report verdict -sample 1"
start=$(date +%s)
bin/abceff report verdict -sample 1 -out build/verdict/verdict.md || status=1
echo "verdict report took $(( $(date +%s) - start )) s"

step "signoff run signoff/abceff.toml"
start=$(date +%s)
signoff run signoff/abceff.toml || status=1
bin/abceff report signoff || status=1
echo "signoff took $(( $(date +%s) - start )) s"

step "signoff/pending"
cat signoff/pending

echo
echo "$counts"
exit $status
