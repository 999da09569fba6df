# ============================================================================
# rtl_run.py  captured bitstreams through the mash_cancel RTL
# ============================================================================

import os
import subprocess
from pathlib import Path

import numpy as np

ROOT  = Path(__file__).resolve().parents[2]
RTL   = ROOT / "rtl" / "mash_cancel.sv"
BENCH = ROOT / "rtl" / "tb" / "mash_cancel_replay_tb.sv"


class RtlRunError(RuntimeError):
    pass


def _run(command, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True,
                                text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RtlRunError(f"{command[0]} did not run: {error}") from error
    if result.returncode != 0:
        raise RtlRunError(f"{' '.join(map(str, command))} exited with "
                          f"{result.returncode}\n{result.stdout}{result.stderr}")


def _bits(name, values):
    bits = np.asarray(values)
    if bits.ndim != 1 or not np.isin(bits, (0, 1)).all():
        raise ValueError(f"{name} must be a one-dimensional sequence of 0 and 1")
    return bits.astype(np.int64)


def run_cancel_rtl(d1, d2, k, workdir):
    """Replay d1 and d2 through rtl/mash_cancel.sv in Icarus.

    Reset is held for two clock edges and released before the edge that
    samples d1[0] and d2[0]. Element n of the result is y after that edge n,
    so it lines up with cancel(d1, d2, k). Raises RtlRunError when a tool
    fails, y holds X or Z, or the number of rows is wrong.
    """
    d1 = _bits("d1", d1)
    d2 = _bits("d2", d2)
    if len(d1) != len(d2):
        raise ValueError(f"d1 and d2 differ in length ({len(d1)} and {len(d2)})")
    if len(d1) == 0:
        raise ValueError("empty bitstreams")
    if isinstance(k, bool) or int(k) != k or not 0 <= k <= 15:
        raise ValueError(f"k must be an integer code 0 to 15, got {k!r}")

    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    bitstreams = workdir / "mash_cancel_replay_in.txt"
    outputs    = workdir / "mash_cancel_replay_out.txt"
    compiled   = workdir / "mash_cancel_replay.vvp"
    outputs.unlink(missing_ok=True)

    with open(bitstreams, "w") as file:
        file.write(f"{len(d1)}\n")
        file.writelines(f"{a} {b}\n" for a, b in zip(d1, d2))

    iverilog = os.environ.get("IVERILOG", "iverilog")
    vvp      = os.environ.get("VVP", "vvp")
    _run([iverilog, "-g2012", "-o", str(compiled), str(RTL), str(BENCH)], workdir)
    _run([vvp, "-n", str(compiled), f"+input={bitstreams}",
          f"+output={outputs}", f"+k={int(k)}"], workdir)

    # Rows are 15-bit two's complement in binary
    if not outputs.exists():
        raise RtlRunError(f"{outputs} was not written")
    rows = outputs.read_text().split()
    if len(rows) != len(d1):
        raise RtlRunError(f"RTL gave {len(rows)} outputs for {len(d1)} cycles")
    y = np.zeros(len(rows), dtype=np.int64)
    for n, row in enumerate(rows):
        if len(row) != 15 or set(row) - {"0", "1"}:
            raise RtlRunError(f"y is unknown or malformed at cycle {n}: {row}")
        value = int(row, 2)
        y[n] = value - (1 << 15) if value >= 1 << 14 else value
    return y
