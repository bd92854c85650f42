# ==============================================================================
# test_session.py  Stepped transient in the shared ngspice library
# ==============================================================================
import math
import subprocess
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"


def run(script, tmp_path):
    """Each session loads ngspice into its own process, as a bench does."""
    code = "import sys; sys.path.insert(0, 'python')\nfrom eucwin.session import Session, SimulationError\n" + script
    done = subprocess.run([sys.executable, "-c", code], cwd=Path(__file__).resolve().parents[1],
                          capture_output=True, text=True, timeout=120, env={"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)})
    return done


def test_stops_read_and_alter(tmp_path):
    done = run(f"""
s = Session({str(tmp_path / 'log')!r})
s.load({str(CASES / 'rc_step.sp')!r})
s.advance(1e-9)
first = s.last('b')
s.alter('v1', 0.0)
s.advance(6e-9)
print(s.last('time'), first, s.last('b'))
""", tmp_path)
    assert done.returncode == 0, done.stderr
    time, first, second = map(float, done.stdout.split())
    assert abs(time - 6e-9) < 1e-15
    assert abs(first - (1 - math.exp(-1))) < 0.01
    # after the source drops to 0 at 1 ns the node decays from 0.632 for 5 ns
    assert abs(second - (1 - math.exp(-1)) * math.exp(-5)) < 0.005


def test_missing_vector_fails(tmp_path):
    done = run(f"""
s = Session({str(tmp_path / 'log')!r})
s.load({str(CASES / 'rc_step.sp')!r})
s.advance(1e-9)
try:
    s.last('nosuchnode')
except SimulationError as error:
    print('refused', error)
""", tmp_path)
    assert "refused" in done.stdout, done.stdout + done.stderr


def test_broken_deck_fails(tmp_path):
    done = run(f"""
s = Session({str(tmp_path / 'log')!r})
try:
    s.load({str(CASES / 'broken.sp')!r})
    s.advance(1e-10)
except SimulationError as error:
    print('refused', error)
""", tmp_path)
    assert "refused" in done.stdout, done.stdout + done.stderr


def test_advance_until_crossing_and_limit(tmp_path):
    done = run(f"""
s = Session({str(tmp_path / 'log')!r})
s.load({str(CASES / 'rc_step.sp')!r})
half = s.advance_until('v(b)', 0.5, 5e-9)
ninety = s.advance_until('v(b)', 0.9, 5e-9)
never = s.advance_until('v(b)', 2.0, 8e-9)
try:
    s.advance_until('v(b)', 0.5, 9e-9)
except SimulationError as error:
    print('refused', error)
print(half, ninety, never)
""", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "refused" in done.stdout
    half, ninety, never = map(float, done.stdout.split("\n")[-2].split())
    # 1 - exp(-t/tau) crosses 0.5 at tau ln 2 and 0.9 at tau ln 10, within a step
    assert abs(half - math.log(2) * 1e-9) < 20e-12
    assert abs(ninety - math.log(10) * 1e-9) < 20e-12
    assert abs(never - 8e-9) < 1e-15


def test_advance_until_falling(tmp_path):
    done = run(f"""
s = Session({str(tmp_path / 'log')!r})
s.load({str(CASES / 'rc_step.sp')!r})
s.advance(3e-9)
s.alter('v1', 0.0)
down = s.advance_until('v(b)', 0.5, 9e-9, falling=True)
try:
    s.advance_until('v(b)', 0.6, 10e-9, falling=True)
except SimulationError as error:
    print('refused', error)
print(down)
""", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "refused" in done.stdout
    down = float(done.stdout.split("\n")[-2])
    # from 1 - exp(-3) = 0.950 at 3 ns the node decays through 0.5 after tau ln(1.9)
    assert abs(down - (3e-9 + math.log((1 - math.exp(-3)) / 0.5) * 1e-9)) < 20e-12


def test_history_holds_every_point(tmp_path):
    done = run(f"""
s = Session({str(tmp_path / 'log')!r})
s.load({str(CASES / 'rc_step.sp')!r})
s.advance(2e-9)
times, values = s.history('time'), s.history('b')
print(len(times) == len(values), times[0], times[-1], values[0], values[-1], all(b > a for a, b in zip(times, times[1:])))
try:
    s.history('nosuchnode')
except SimulationError as error:
    print('refused')
""", tmp_path)
    assert done.returncode == 0, done.stderr
    same, first, last, start, end, rising, refused = done.stdout.split()
    assert same == "True" and rising == "True" and refused == "refused"
    assert float(first) < 1e-12 and abs(float(last) - 2e-9) < 1e-15
    # the rc step from 0: 1 - exp(-2) at 2 ns, not exp(-2)
    assert abs(float(start)) < 1e-3 and abs(float(end) - (1 - math.exp(-2))) < 0.01
