# ngspice batch runs

import os
import re
import subprocess
from pathlib import Path

PROCESS_CORNERS = ("tt", "ss", "ff")
PASSIVE_CORNERS = ("typ", "wcs", "bcs")

ERROR_PATTERNS = [
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"\berror:", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"unable to open", re.IGNORECASE),
    re.compile(r"no such command", re.IGNORECASE),
    re.compile(r"is not a valid", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
    re.compile(r"vector .* is not available", re.IGNORECASE),
    re.compile(r"^\s*fatal", re.IGNORECASE),
]


class SpiceError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    return Path(root)


def kit_dir():
    return pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice"


def error_lines(log_text):
    return [line for line in log_text.splitlines()
            if any(pattern.search(line) for pattern in ERROR_PATTERNS)]


def run_ngspice(deck_path, folder, log_path):
    deck_path = Path(deck_path).resolve()
    folder = Path(folder)
    log_path = Path(log_path)
    if not deck_path.is_file():
        raise SpiceError(f"{deck_path}: deck not found")
    folder.mkdir(parents=True, exist_ok=True)

    # Keep every run on one thread
    env = dict(os.environ)
    env["OMP_NUM_THREADS"] = "1"

    try:
        result = subprocess.run(
            ["ngspice", "-b", str(deck_path)], cwd=folder, env=env,
            stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, check=False)
    except FileNotFoundError as error:
        raise SpiceError(f"ngspice not found on PATH ({error})") from error

    log_text = result.stdout.decode("utf-8", errors="replace")
    log_path.write_text(log_text)

    # Check the exit code and the log
    bad = error_lines(log_text)
    shown = "".join(f"\n  {line}" for line in bad[:5])
    if result.returncode != 0:
        raise SpiceError(f"{deck_path.name}: ngspice exited with code "
                         f"{result.returncode}, see {log_path}{shown}")
    if bad:
        raise SpiceError(f"{deck_path.name}: {len(bad)} error line(s) in "
                         f"{log_path}{shown}")
    return log_text


def write_spiceinit(folder):
    # Leave the init file to the folder that SPICE_USERINIT_DIR names
    if os.environ.get("SPICE_USERINIT_DIR"):
        return None

    osdi_files = sorted((kit_dir() / "osdi").glob("*.osdi"))
    if not osdi_files:
        raise SpiceError(f"no OSDI models under {kit_dir() / 'osdi'}")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in osdi_files]

    path = Path(folder) / ".spiceinit"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def kit_header(process="tt", res="typ", cap="typ", temp=27, vdd=1.2, seed=None):
    if process not in PROCESS_CORNERS:
        raise ValueError(f"unknown process corner {process!r}")
    for name, value in (("res", res), ("cap", cap)):
        if value not in PASSIVE_CORNERS:
            raise ValueError(f"unknown {name} corner {value!r}")

    if seed is not None and (not isinstance(seed, int) or seed < 1):
        raise ValueError(f"mismatch seed must be a positive integer, not {seed!r}")

    # Resolve the model path now so that the deck does not depend on the shell
    models = kit_dir() / "models"
    suffix = "_mismatch" if seed is not None else ""
    libraries = [("cornerMOSlv.lib", f"mos_{process}{suffix}"),
                 ("cornerRES.lib", f"res_{res}{suffix}"),
                 ("cornerCAP.lib", f"cap_{cap}{suffix}")]
    lines = []
    for file_name, section in libraries:
        path = models / file_name
        if not path.is_file():
            raise SpiceError(f"model library {path} not found "
                             f"(check PDK_ROOT)")
        lines.append(f".lib {path} {section}")
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f".temp {temp:g}")
    lines.append(f".param vdd={vdd:g}")
    return "\n".join(lines) + "\n"
