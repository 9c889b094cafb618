#!/bin/sh
# ------------------------------------------------------------------------------
# run.sh   build converter_seq and run the d_cosim smoke deck
# ------------------------------------------------------------------------------
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
here="$root/benches/dcosim_smoke"
run="$root/build/dcosim_smoke"
mkdir -p "$run"
cd "$run"
rm -f converter_seq.vvp converter_seq.log ngspice.log figures.txt

# ============================================================================
# Build
# ============================================================================

iverilog -g2012 -o converter_seq.vvp "$root/rtl/sar_ctrl.sv" "$root/benches/converter_seq.sv"

cat > .spiceinit <<INIT
set num_threads=1
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'
INIT

# ============================================================================
# Simulation
# ============================================================================

start=$(date +%s.%N)
status=0
ngspice -b "$here/dcosim_smoke.sp" > ngspice.log 2>&1 || status=$?
end=$(date +%s.%N)
if [ "$status" -ne 0 ] || grep -qiE '^error|failed|time reversal' ngspice.log; then
    echo "dcosim_smoke: ngspice failed, see $run/ngspice.log" >&2
    exit 1
fi

# ============================================================================
# Figures
# ============================================================================

{
    grep -E '^(cal_cycles|valid_cycles|cal_error_v) += ' ngspice.log | sed 's/^\([a-z_]*\) *= */\1 = /'
    python3 "$here/check_log.py" converter_seq.log
    python3 -c "print('wall_s = %.1f' % ($end - $start))"
} > figures.txt
cat figures.txt

# comparator tied high: offset 0, runs 0 and 31 averaging to 16, every dout 1023
expect() {
    if ! grep -qx "$1 = $2" figures.txt; then
        echo "dcosim_smoke: expected $1 = $2" >&2
        exit 1
    fi
}
expect cal_cycle 96
expect cal_error 1
expect code_os 0
expect code_ml 16
expect code_hm 16
expect run_ml1 0
expect run_ml2 31
expect dout_first 1023
expect dout_first_cycle 111
expect hold_steps 6
expect hold_spacing 3
echo "dcosim_smoke: pass"
