"""AC runs on a checked operating point, through benches/lib/checked_ac.sp."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FRAGMENT = ROOT / "benches" / "lib" / "checked_ac.sp"


def run_deck(folder, supply, control):
    """Run a divider whose output should sit at VTARGET, 1.2 V, with the given control lines.

    Vclamp drives a diode, so that altered to 100 V it leaves no operating point.
    """
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for the checked ac tests"
    deck = Path(folder) / "checked.cir"
    deck.write_text(f"""Divider against a target
Vtarget vtarget 0 1.2
Vsupply supply 0 dc {supply} ac 1
Rtop supply vout 1k
Rbottom vout 0 1g
Vclamp clamp 0 0
Dclamp clamp 0 diode
.model diode d is=1e-14
.control
set ac_sweep = ( lin 1 1k 1k )
{control}
.endc
.end
""")
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    print(result.stdout)
    return result


def test_regulated_run_passes(tmp_path):
    result = run_deck(tmp_path, 1.2, f"""option keepopinfo
set ac_run = regulated
.include {FRAGMENT}
wrdata gain.txt v(vout)""")
    assert result.returncode == 0
    assert "regulated: ac operating point, VOUT 1.2 V" in result.stdout
    assert (tmp_path / "gain.txt").is_file()


def test_unregulated_run_stops(tmp_path):
    result = run_deck(tmp_path, 0.6, f"""option keepopinfo
set ac_run = low
.include {FRAGMENT}
wrdata gain.txt v(vout)""")
    assert result.returncode == 1
    assert "retrying from source stepping" in result.stdout
    assert "fails its check" in result.stdout
    assert not (tmp_path / "gain.txt").exists()


def test_run_without_kept_operating_point_stops(tmp_path):
    result = run_deck(tmp_path, 1.2, f"""set ac_run = unkept
.include {FRAGMENT}
wrdata gain.txt v(vout)""")
    assert result.returncode == 1
    assert "keepopinfo is not set" in result.stdout
    assert not (tmp_path / "gain.txt").exists()


@pytest.mark.parametrize("second_check", ["", 'set op_check = "v(vout) gt 1"'])
def test_own_check_holds_for_one_run(tmp_path, second_check):
    result = run_deck(tmp_path, 0.6, f"""option keepopinfo
set ac_run = first
set op_check = "v(vout) lt 1"
.include {FRAGMENT}
wrdata first.txt v(vout)
set ac_run = second
{second_check}
.include {FRAGMENT}
wrdata second.txt v(vout)""")
    assert result.returncode == 1
    assert (tmp_path / "first.txt").is_file()
    assert not (tmp_path / "second.txt").exists()


def test_failed_operating_point_stops(tmp_path):
    result = run_deck(tmp_path, 1.2, f"""option keepopinfo
set ac_run = first
.include {FRAGMENT}
wrdata first.txt v(vout)
alter Vclamp dc = 100
set ac_run = failed
.include {FRAGMENT}
wrdata failed.txt v(vout)""")
    assert result.returncode == 1
    assert (tmp_path / "first.txt").is_file()
    assert not (tmp_path / "failed.txt").exists()


@pytest.mark.parametrize("clamp, status", [(0, 0), (100, 1)])
def test_regulated_op_refuses_a_failed_op(tmp_path, clamp, status):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for the checked ac tests"
    deck = tmp_path / "regulated.cir"
    deck.write_text(f"""Divider against a target, through regulated_op.sp
Vtarget vtarget 0 1.2
Vsupply supply 0 1.2
Rtop supply vout 1k
Rbottom vout 0 1g
Vclamp clamp 0 {clamp}
Dclamp clamp 0 diode
.model diode d is=1e-14
.include {ROOT / "benches" / "lib" / "regulated_op.sp"}
.control
echo "reached the bench"
.endc
.end
""")
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == status
    assert ("reached the bench" in result.stdout) == (status == 0)
