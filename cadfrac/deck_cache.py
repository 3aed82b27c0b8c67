"""Results of ngspice decks kept by the content of what they simulate.

Several benches run the same block deck at one corner (the taps, the DTC's span scan, the ring's band
scan and tuning curves), and a planted fault's copy runs every deck of a bench again although the
patch changes one block. With CADFRAC_CACHE set to a folder, a deck that can be kept runs once for its
key, and every later run of it copies the files that it wrote.

A deck's key is the SHA-256 of ngspice's version line, of the deck's text with its include paths taken
out, and of what each include brings:
- a netlist of subcircuits alone (the run folder's cells.spice): the text of every subcircuit that the
  deck reaches through its instances, so that a change to a block that the deck does not use leaves
  the key as it was;
- a header of parameters, options and includes (the run folder's header.spice): its whole text, and
  for each file that it includes from outside the run folder (the kit's models), its path, size and
  modification time.

A deck can be kept only when every include is one of those two kinds, named by an absolute path, and
neither the deck nor any file that it includes names another input file (no d_cosim, filesource or
file=, which ngspice would look for in the run's own folder); any other deck runs every time, as
without the cache. A run that fails keeps nothing. Copies take the time they are made, so that a
bench's files tell when it ran. Without CADFRAC_CACHE (a bench run by hand) every deck runs.
"""

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
from contextlib import contextmanager
from pathlib import Path

DONE = "done"
LOG = "ngspice.log"
WORK = "work"
FILES = "files"
# deck text that names an input file other than its includes
OTHER_INPUTS = re.compile(r"\bd_cosim\b|\bfilesource\b|\bfile\s*=|\bsimulation\s*=", re.I)
INCLUDE = re.compile(r"""^\s*\.(include|inc|lib)\s+["']?([^"'\s]+)["']?(\s+\S+)?\s*$""", re.I)

_version = None


class CacheError(RuntimeError):
    pass


def folder(environment=None):
    """The cache folder from CADFRAC_CACHE, or None when it is not set."""
    environment = os.environ if environment is None else environment
    text = environment.get("CADFRAC_CACHE", "").strip()
    return Path(text) if text else None


def ngspice_version():
    global _version
    if _version is None:
        try:
            done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise CacheError(f"ngspice -v did not run: {error}") from None
        lines = [line.strip(" *") for line in done.stdout.splitlines() if "ngspice-" in line.lower()]
        if done.returncode != 0 or not lines:
            raise CacheError(f"ngspice -v printed no version (exit {done.returncode})")
        _version = lines[0]
    return _version


def _logical_lines(text):
    """Lines with '+' continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def includes(text):
    """Paths of the deck's .include and .lib lines, in order."""
    found = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            found.append(match.group(2))
    return found


def masters(text):
    """Names (lower case) of the subcircuits that the X lines of text instantiate."""
    names = set()
    for line in _logical_lines(text):
        words = line.split()
        if words and words[0][0] in "xX":
            plain = [word for word in words[1:] if "=" not in word]
            if plain:
                names.add(plain[-1].lower())
    return names


def subcircuits(text):
    """{name: text} of a netlist that holds subcircuits and comments alone, else None. A name defined
    more than once (ngspice keeps the first) has the text of every definition."""
    found, name, body = {}, None, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            if name:
                body.append(line)
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name or len(words) < 2:
                return None
            name, body = words[1].lower(), [line]
        elif keyword == ".ends":
            if not name:
                return None
            body.append(line)
            found[name] = found.get(name, "") + "\n".join(body) + "\n"
            name = None
        elif name:
            body.append(line)
        else:
            return None
    return None if name else found


def reached(netlist, text):
    """Texts of the netlist's subcircuits that text reaches, by name."""
    wanted, seen = sorted(masters(text) & set(netlist)), {}
    while wanted:
        name = wanted.pop()
        if name in seen:
            continue
        seen[name] = netlist[name]
        wanted += sorted(masters(netlist[name]) & set(netlist))
    return seen


def _header_lines_ok(text):
    for line in text.splitlines():
        words = line.split()
        if words and not words[0].startswith("*") and words[0].lower() not in (".param", ".include", ".inc",
                                                                                   ".lib", ".option", ".options",
                                                                                   ".temp"):
            return False
    return True


def key(text, run_folder):
    """The deck's key, or None when the deck can't be kept. A missing include fails."""
    if OTHER_INPUTS.search(text):
        return None
    run_folder = Path(run_folder).resolve()
    digest = hashlib.sha256()
    digest.update(ngspice_version().encode())
    body = "\n".join(line for line in text.splitlines() if not INCLUDE.match(line))
    digest.update(b"\0deck\0" + body.encode())
    for path in includes(text):
        path = Path(path)
        if not path.is_absolute():
            return None
        try:
            included = path.read_text()
        except OSError as error:
            raise CacheError(f"the deck includes {path}, which can't be read: {error}") from None
        if OTHER_INPUTS.search(included):
            return None
        netlist = subcircuits(included)
        if netlist:
            digest.update(b"\0netlist\0")
            for name, block in sorted(reached(netlist, text).items()):
                digest.update(name.encode() + b"\0" + block.encode() + b"\0")
        elif _header_lines_ok(included):
            digest.update(b"\0header\0" + included.encode())
            for inner in includes(included):
                inner = Path(inner)
                if inner.resolve().is_relative_to(run_folder) or not inner.is_absolute():
                    return None
                try:
                    status = inner.stat()
                except OSError as error:
                    raise CacheError(f"{path} includes {inner}, which can't be read: {error}") from None
                digest.update(f"\0kit\0{inner}\0{status.st_size}\0{status.st_mtime_ns}".encode())
        else:
            return None
    return digest.hexdigest()


@contextmanager
def _locked(path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def _copy_out(entry, folder, log):
    for item in sorted((entry / FILES).iterdir()):
        shutil.copyfile(item, log if item.name == LOG else folder / item.name)


def kept_run(cache, folder, deck_name, text, simulate):
    """Run the deck through simulate(work_folder, deck_name, log_path), or copy what an earlier run of
    the same key wrote. Returns True when the files were copied. simulate raises on a failed run."""
    folder = Path(folder)
    log = folder / (Path(deck_name).stem + ".log")
    found = key(text, folder)
    if found is None:
        simulate(folder, deck_name, log)
        return False
    entry = Path(cache) / found[:2] / found
    with _locked(entry.with_suffix(".lock")):
        if (entry / DONE).exists():
            _copy_out(entry, folder, log)
            (folder / (Path(deck_name).stem + ".kept")).write_text(f"copied from the cache entry {entry}\n")
            return True
        shutil.rmtree(entry, ignore_errors=True)
        work = entry / WORK
        work.mkdir(parents=True)
        (work / deck_name).write_text(text)
        try:
            simulate(work, deck_name, work / LOG)
        except Exception:
            if (work / LOG).exists():
                shutil.copyfile(work / LOG, log)
            raise
        (work / deck_name).unlink()
        work.rename(entry / FILES)
        (entry / DONE).write_text(deck_name + "\n")
        _copy_out(entry, folder, log)
    return False
