#!/bin/sh
# usage: PDK_ROOT=... sh run.sh DECK CORNER, with DECK charge_share or read_mismatch
set -eu
: "${PDK_ROOT:?PDK_ROOT must name the kit root}"
deck=$1
corner=$2
here=$(cd "$(dirname "$0")" && pwd)

case $corner in
  tt) section=tt temperature=27 vdd=1.2 teval=0.45n ;;
  ss) section=ss temperature=-40 vdd=1.14 teval=0.8n ;;
  ff) section=ff temperature=-40 vdd=1.26 teval=0.3n ;;
  tt_mm) section=tt_mm temperature=27 vdd=1.2 teval=0.45n ;;
  *) echo "unknown corner $corner" >&2; exit 1 ;;
esac

run=$here/../../build/review/${deck}_$corner
mkdir -p "$run"
cp "$here/$deck.spice" "$here/read_stack.spice" "$run/"
python=$here/../../build/venv/bin/python
"$python" -m liens.ngspice library "$section" > "$run/corner.spice"
cat >> "$run/corner.spice" <<END
.temp $temperature
.option seed=1
.param vdd=$vdd teval=$teval
END

# liens.ngspice writes signoff's start-up file beside the deck and keeps the log in $deck.log
"$python" -m liens.ngspice run "$run/$deck.spice" | grep -E '^[a-z0-9_]+ += '
