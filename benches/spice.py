"""ngspice runs at the corners of the locked limits, with the same header that signoff writes."""

import os
import re
import resource
import subprocess
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "thrisk.limits.toml"
# a transient that stops inside a .control loop may print no error, only its failed measures
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open input file|^Undefined parameter|Too (few|many) parameters|"
                   r"^\s*meas\w*\s.*\bfailed!|^No\. of Data Rows : 0\s*$", re.M)


class SpiceError(RuntimeError):
    pass


def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def corner(name, **changes):
    known = corners()
    if name not in known:
        raise SpiceError(f"no corner {name!r}; the corners are {', '.join(known)}")
    entry = dict(known[name])
    params = dict(entry.get("params", {}))
    for key, value in changes.items():
        if key in ("vdd", "temp"):
            entry[key] = value
        else:
            params[key] = value
    entry["params"] = params
    return entry


def parse_changes(items):
    """{name: number} from command-line items NAME=VALUE; a malformed item raises SpiceError."""
    changes = {}
    for item in items:
        key, _, value = item.partition("=")
        try:
            changes[key] = float(value)
        except ValueError:
            raise SpiceError(f"--set takes NAME=VALUE with a number, not {item!r}") from None
        if not key:
            raise SpiceError(f"--set takes NAME=VALUE with a number, not {item!r}")
    return changes


def header(entry, seed=1):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    # the corner's params come after globals.sp, because ngspice keeps the last .param of a name
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{entry['process'].upper()}.pm",
             f".option seed={seed}", f".temp {entry['temp']}", f".param vdd={entry['vdd']}",
             f'.include "{ROOT / "benches" / "globals.sp"}"']
    lines += [f".param {key}={value}" for key, value in entry["params"].items()]
    return "\n".join(lines) + "\n"


def signoff_header():
    """The corner header that signoff gives a command bench, or None outside signoff."""
    path = os.environ.get("SIGNOFF_HEADER")
    if not path:
        return None
    text = Path(path).read_text()
    if "globals.sp" not in text:
        text += f'.include "{ROOT / "benches" / "globals.sp"}"\n'
    return text


def cell_netlist():
    """Leaf cells: the netlist that signoff gives, or the project's own files."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return Path(path).read_text()
    return "\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.sp")))


def subcircuits(netlist):
    """{name: text} of the .subckt definitions in a netlist; ngspice keeps the first of two with one name."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", netlist):
        found.setdefault(match[1].lower(), match[0])
    return found


def instances(text):
    """Names of the subcircuits that the x lines of a text instantiate (the last word that is no parameter)."""
    names = set()
    for line in re.findall(r"(?im)^x\S*[^\n]*", text):
        words = line.lower().split(" params:")[0].split()[1:]
        words = [word for word in words if "=" not in word]
        if words:
            names.add(words[-1].lower())
    return names


def cells_of(netlist, roots):
    """The netlist's definitions of the roots and of every subcircuit below them, in netlist order.

    A root or a subcircuit that the netlist does not define raises SpiceError."""
    defined = subcircuits(netlist)
    wanted, queue = set(), [root.lower() for root in roots]
    while queue:
        name = queue.pop()
        if name in wanted:
            continue
        if name not in defined:
            raise SpiceError(f"the netlist defines no subcircuit {name}")
        wanted.add(name)
        queue += sorted(instances(defined[name]) - wanted)
    return "".join(text for name, text in defined.items() if name in wanted)


def absolute_includes(text, base):
    def fix(match):
        name = match[2].strip("\"'")
        path = Path(name) if Path(name).is_absolute() else (Path(base) / name).resolve()
        return f'{match[1]} "{path}"'
    return re.sub(r"(?im)^(\.include)\s+(\S+)", fix, text)


def environment(folder):
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        pdk = env.get("PDK_ROOT", "/opt/pdk")
        # written under another name and moved in place, as runs in parallel may share a folder
        init = Path(folder) / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        init.write_text(
            f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
        os.replace(init, Path(folder) / ".spiceinit")
        env["SPICE_USERINIT_DIR"] = str(folder)
    env["OMP_NUM_THREADS"] = "1"
    return env


def run(text, folder, name="run"):
    """Run one deck in its folder. Returns the log; any error of ngspice raises SpiceError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text if text.rstrip().lower().endswith(".end") else text + "\n.end\n")
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment(folder),
                          capture_output=True, text=True)
    output = done.stdout + done.stderr
    log.write_text(output)
    found = ERROR.search(output)
    if found or done.returncode:
        where = found.group(0) if found else f"exit code {done.returncode}"
        raise SpiceError(f"ngspice failed on {deck}: {where}; see {log}")
    return output


def run_retried(attempts, folder):
    """Run [(deck text, name)] in turn until one passes; the last one's error stands."""
    for index, (text, name) in enumerate(attempts):
        try:
            return run(text, folder, name)
        except SpiceError:
            if index == len(attempts) - 1:
                raise
    raise SpiceError("no deck to run")


def measures(log):
    """{name: value} of the lines 'name = number' in a log."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", log):
        found[name.lower()] = float(value)
    return found


def child_cpu_seconds():
    """CPU seconds of every child that this process has waited for (ngspice, Icarus, Yosys)."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def cpu_seconds():
    """CPU seconds of this process and of its waited-for children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime + child_cpu_seconds()


def with_cpu(status):
    """Print the bench's CPU seconds, pass or fail, and hand back its exit status."""
    print(f"bench_cpu_s = {cpu_seconds():.1f}")
    return status
