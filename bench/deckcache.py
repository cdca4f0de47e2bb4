# Deck result cache

import hashlib
import os
import re
import shutil
import tempfile

FORMAT = "deck cache 1"
OUTPUT = re.compile(r"^\s*(?:wrdata|write)\s+(\S+)", re.IGNORECASE | re.MULTILINE)
REDIRECT = re.compile(r"^\s*(?:echo|print)\b.*?>>?\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
UNKNOWN = re.compile(r"^\s*(?:shell|system|gnuplot|hardcopy|wrs2p|snsave|fprint|wrnodev)\b", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+(\S+)", re.IGNORECASE)


class CacheError(Exception):
    pass


def logical_lines(text):
    """Lines of a SPICE text with continuation lines joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise CacheError("continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    return lines


def instance_subckt(line):
    """Subcircuit named by an x instance line, or None for any other line."""
    if not line.lstrip()[:1].lower() == "x":
        return None
    tokens = []
    for token in line.split()[1:]:
        if token.lower() == "params:" or "=" in token:
            break
        tokens.append(token)
    if not tokens:
        raise CacheError(f"instance without a subcircuit: {line.strip()}")
    return tokens[-1].lower()


class Netlist:
    """Subcircuits and top-level lines gathered from a deck and the project files that it includes."""

    def __init__(self, root, workdir):
        self.root = os.path.abspath(root)
        self.workdir = os.path.abspath(workdir)
        self.subckts = {}
        self.top = []

    def normal(self, text):
        return text.replace(self.workdir, "@WORKDIR@").replace(self.root, "@ROOT@")

    def inside(self, path):
        return any(os.path.commonpath([path, base]) == base for base in (self.root, self.workdir))

    def read(self, text, here):
        """Gather a text, following includes of project files and stamping every other include."""
        block = None
        for line in logical_lines(text):
            word = line.split()[0].lower()
            if word == ".subckt":
                if block is not None:
                    raise CacheError(f"nested .subckt {line.split()[1]}")
                block = (line.split()[1].lower(), [])
            if block is not None:
                block[1].append(self.normal(line))
                if word == ".ends":
                    name, body = block
                    self.subckts[name] = body
                    block = None
                continue
            found = INCLUDE.match(line)
            if found:
                path = os.path.normpath(os.path.join(here, found.group(1).strip("'\"")))
                if not os.path.isfile(path):
                    raise CacheError(f"included file {path} is missing")
                if self.inside(path):
                    with open(path, errors="replace") as handle:
                        self.top.append(f"* include {self.normal(path)}")
                        self.read(handle.read(), os.path.dirname(path))
                    continue
                status = os.stat(path)
                self.top.append(f"{self.normal(line)} * {status.st_size} {status.st_mtime_ns}")
                continue
            self.top.append(self.normal(line))
        if block is not None:
            raise CacheError(f".subckt {block[0]} has no .ends")

    def reachable(self):
        """Subcircuits that the top-level lines use, directly or through others."""
        wanted = [instance_subckt(line) for line in self.top]
        found = set()
        while wanted:
            name = wanted.pop()
            if name is None or name in found or name not in self.subckts:
                continue
            found.add(name)
            wanted += [instance_subckt(line) for line in self.subckts[name][1:]]
        return sorted(found)

    def text(self):
        parts = list(self.top)
        for name in self.reachable():
            parts += self.subckts[name]
        return "\n".join(parts)


def file_stamp(path):
    try:
        status = os.stat(path)
    except OSError:
        return f"{path} absent"
    return f"{path} {status.st_size} {status.st_mtime_ns}"


def simulator_stamp(netlist, workdir):
    """What else sets an ngspice result: the binary and the init files that it reads."""
    parts = []
    for directory in os.environ.get("PATH", "").split(os.pathsep):
        candidate = os.path.join(directory, "ngspice")
        if os.access(candidate, os.X_OK):
            parts.append(file_stamp(os.path.realpath(candidate)))
            break
    else:
        raise CacheError("ngspice is not on PATH")
    for directory in (workdir, os.environ.get("HOME", "")):
        path = os.path.join(directory, ".spiceinit")
        if directory and os.path.isfile(path):
            with open(path, errors="replace") as handle:
                parts.append(netlist.normal(handle.read()))
    return parts


def deck_outputs(text, workdir):
    """Files that a deck writes, inside its work folder; None when one cannot be named ahead."""
    if UNKNOWN.search(text):
        return None
    names = []
    for target in OUTPUT.findall(text) + REDIRECT.findall(text):
        path = os.path.normpath(os.path.join(workdir, target))
        if any(mark in target for mark in "$&{"):
            return None
        if os.path.dirname(path) != os.path.abspath(workdir):
            return None
        names.append(os.path.basename(path))
    return sorted(set(names))


class DeckCache:
    """Results of ngspice decks by the content that sets them, so that a deck run again on unchanged
    circuits is read back instead of simulated. The key covers the deck, the subcircuits that it reaches,
    the project files that it includes, the kit files' size and time, the simulator and its init files."""

    def __init__(self, folder, root):
        self.folder = folder
        self.root = root
        self.pending = {}

    def key(self, text, workdir):
        netlist = Netlist(self.root, workdir)
        netlist.read(text, workdir)
        digest = hashlib.sha256()
        for part in [FORMAT, netlist.text(), *simulator_stamp(netlist, workdir)]:
            digest.update(part.encode())
            digest.update(b"\0")
        return digest.hexdigest()

    def entry(self, key):
        return os.path.join(self.folder, key[:2], key)

    def restore(self, name, text, workdir):
        """Copy a stored result into the work folder; True on a hit. A miss is remembered for store."""
        outputs = deck_outputs(text, workdir)
        if outputs is None:
            return False
        key = self.key(text, workdir)
        entry = self.entry(key)
        logfile = os.path.join(workdir, f"{name}.log")
        if os.path.isdir(entry):
            for output in outputs:
                shutil.copyfile(os.path.join(entry, output), os.path.join(workdir, output))
            shutil.copyfile(os.path.join(entry, "deck.log"), logfile)
            return True
        self.pending[logfile] = (key, outputs, workdir)
        return False

    def store(self, logfile):
        """Keep a finished deck's outputs under its key; a deck that did not write them all is not kept."""
        key, outputs, workdir = self.pending.pop(logfile)
        if not all(os.path.isfile(os.path.join(workdir, output)) for output in outputs):
            return False
        entry = self.entry(key)
        os.makedirs(os.path.dirname(entry), exist_ok=True)
        staging = tempfile.mkdtemp(prefix=f".{key[:8]}-", dir=os.path.dirname(entry))
        for output in outputs:
            shutil.copyfile(os.path.join(workdir, output), os.path.join(staging, output))
        shutil.copyfile(logfile, os.path.join(staging, "deck.log"))
        try:
            os.rename(staging, entry)
        except OSError:
            shutil.rmtree(staging)
        return True

    def forget(self, logfile):
        self.pending.pop(logfile, None)


def project_cache(root):
    """The cache in the project's build folder, which a copy of the project and its build carries along."""
    return DeckCache(os.path.join(root, "build", "deck-cache"), root)
