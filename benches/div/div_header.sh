#!/bin/bash
# kit models for the divider's block runs: the three sign-off corners, the two crossings of the ranges, and
# the two with res and cap opposite the transistors
set -euo pipefail
corner=${1:?usage: div_header.sh tt|ss|ff|ss_cold|ff_hot_low|ss_low_rc|ff_high_rc}
here=$(dirname "$0")
case $corner in
  tt|ss|ff) "$here/../corner_header.sh" "$corner" ;;
  ss_cold) "$here/../corner_header.sh" ss | sed 's/^\.temp .*/.temp -40/' ;;
  ff_hot_low) "$here/../corner_header.sh" ff | sed -e 's/^\.temp .*/.temp 125/' -e 's/^\.param vdd=.*/.param vdd=1.71/' ;;
  ss_low_rc) "$here/../corner_header.sh" ss | sed '/res\|cap/s/_high/_low/g' ;;
  ff_high_rc) "$here/../corner_header.sh" ff | sed '/res\|cap/s/_low/_high/g' ;;
  *) echo "div_header.sh: unknown corner '$corner'" >&2; exit 2 ;;
esac
