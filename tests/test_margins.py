import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# A stand-in for the sign-off command: it writes each bench's run log as
# signoff sim would, with the figures that the test's environment asks for.
FAKE_SIGNOFF = r'''#!/usr/bin/env bash
shift 2
benches=() corner="" level="" out=""
while [ $# -gt 0 ]; do
  case "$1" in
    --corner) corner=$2; shift 2 ;;
    --samples) shift 2 ;;
    --at) level=${2#level=}; shift 2 ;;
    --out) out=$2; shift 2 ;;
    *) benches+=("$1"); shift ;;
  esac
done
for bench in "${benches[@]}"; do
  folder=$corner
  [ -n "$level" ] && folder=${corner}_level_$level
  mkdir -p "$out/spec/$bench/$folder"
  log=$out/spec/$bench/$folder/run.log
  case "$bench" in
    strike_pw) value=$FAKE_QMIN_PW ;;
    strike_nw) value=$FAKE_QMIN_NW ;;
  esac
  case "$bench" in
    strike_*)
      if [ "$value" = void ]; then echo "bisection void: a measure failed, the bracket did not hold or the sample moved" > "$log";
      elif [ "$value" != crash ]; then echo "qmin_fc = $value" > "$log"; fi ;;
    noise_white|noise_lp)
      first=$FAKE_WHITE_FIRST
      [ "$bench" = noise_lp ] && first=$FAKE_LP_FIRST
      flags=0
      if [ "$first" != none ] && awk -v l="$level" -v f="$first" 'BEGIN { exit !(l + 0 >= f + 0) }'; then flags=${FAKE_FLAGS:-3}; fi
      echo "false_flags = $flags" > "$log" ;;
  esac
done
'''


def margins(tmp_path, **figures):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "signoff"
    fake.write_text(FAKE_SIGNOFF)
    fake.chmod(0o755)
    env = {**os.environ, "PATH": f"{bin_dir}:{os.environ['PATH']}",
           **{f"FAKE_{key.upper()}": str(value) for key, value in figures.items()}}
    done = subprocess.run(["bash", str(ROOT / "tools" / "margins.sh"), "config.toml", "ss_hot", str(tmp_path / "out")],
                          capture_output=True, text=True, env=env, timeout=60)
    return done.returncode, done.stdout.strip(), done.stderr


@pytest.mark.parametrize("white, lp, expected", [("1.2", "1.0", "1.2 1.0"), ("1.0", "1.3", "1.0 1.3"),
                                                  ("none", "1.1", "over_1.3 1.1")])
def test_margins_first_level_and_charges(tmp_path, white, lp, expected):
    code, line, err = margins(tmp_path, qmin_pw=18.5, qmin_nw=27.25, white_first=white, lp_first=lp)
    assert code == 0, err
    assert line == f"ss_hot 18.5 27.25 {expected}"


def test_margins_strike_without_flag_reads_none(tmp_path):
    code, line, err = margins(tmp_path, qmin_pw=18.5, qmin_nw="void", white_first="none", lp_first="none")
    assert code == 0, err
    assert line == "ss_hot 18.5 none over_1.3 over_1.3"


@pytest.mark.parametrize("figures", [
    {"qmin_pw": "crash", "qmin_nw": 27.25, "white_first": "1.0", "lp_first": "1.0"},
    {"qmin_pw": "nan", "qmin_nw": 27.25, "white_first": "1.0", "lp_first": "1.0"},
    {"qmin_pw": 18.5, "qmin_nw": 27.25, "white_first": "1.1", "lp_first": "1.0", "flags": "many"},
])
def test_margins_missing_or_garbled_figure_fails(tmp_path, figures):
    code, line, err = margins(tmp_path, **figures)
    assert code != 0 and line == "", (line, err)
