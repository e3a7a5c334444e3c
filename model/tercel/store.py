# ---------------------------------------------------------------------------
# store.py : finished block runs, kept by what ngspice simulates
# ---------------------------------------------------------------------------
import contextlib
import dataclasses
import fcntl
import functools
import hashlib
import json
import os
import pathlib
import re
import shutil
import subprocess
import tempfile

from . import corners, sim

ROOT = corners.ROOT
FOLDER = ROOT / "build" / "blocks"
PLACEHOLDER = "<project>"
MANIFEST = "manifest.json"
# a relative include of the deck itself is found in the run folder
RUN_FOLDER = "<run>"

INCLUDE = re.compile(r"""^\s*\.(?:include|inc|lib)\s+['"]?([^'"\s]+)""", re.I)
OSDI = re.compile(r"""^\s*osdi\s+['"]?([^'"\s]+)""", re.I)
# an instance's subcircuit is its last word before any parameter
PARAMETERS = re.compile(r"(?i)\s+(?:params:|[^\s=]+\s*=)")
INLINE_COMMENT = re.compile(r"\s(?:;|\$\s).*$|;.*$")


class StoreError(sim.SimError):
    pass


# ---------------------------------------------------------------------------
# Netlist structure
# ---------------------------------------------------------------------------
@dataclasses.dataclass
class Block:
    """One top-level subcircuit: its name, its lines less comments, and the subcircuits that its instances name."""
    name: str
    lines: list
    uses: list


def statements(lines):
    """Lines with continuations joined and comments dropped."""
    joined = []
    for line in lines:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and joined:
            joined[-1] += " " + text[1:]
        else:
            joined.append(text)
    return [INLINE_COMMENT.sub("", text) for text in joined]


def instances(lines):
    """Subcircuit names of the instances among lines, outside any control section."""
    found, control = [], False
    for text in statements(lines):
        word = text.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif not control and word.startswith("x"):
            words = PARAMETERS.split(text)[0].split()
            if len(words) < 2:
                raise StoreError(f"instance line {text!r} names no subcircuit")
            found.append(words[-1].lower())
    return found


def parse(text):
    """Top-level lines and top-level subcircuits of a netlist, comment and blank lines left out.

    A subcircuit defined inside another stays in the outer one's lines, and its instances count among the outer
    one's uses."""
    top, blocks, depth = [], [], 0
    for line in text.split("\n"):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        word = stripped.split()[0].lower()
        if word == ".subckt":
            if len(stripped.split()) < 2:
                raise StoreError(f"subcircuit line {stripped!r} holds no name")
            if depth == 0:
                blocks.append(Block(stripped.split()[1].lower(), [], []))
            depth += 1
        (blocks[-1].lines if depth else top).append(line.rstrip())
        if word == ".ends":
            depth -= 1
            if depth < 0:
                raise StoreError("an .ends line closes no subcircuit")
    if depth:
        raise StoreError(f"subcircuit {blocks[-1].name} is not closed")
    for block in blocks:
        block.uses = instances(block.lines[1:-1])
    return top, blocks


def reached(roots, blocks):
    """Names of every subcircuit that the roots reach through the blocks, transitively."""
    uses = {}
    for block in blocks:
        uses.setdefault(block.name, []).extend(block.uses)
    found, todo = set(), list(roots)
    while todo:
        name = todo.pop()
        if name not in found:
            found.add(name)
            todo += uses.get(name, [])
    return found


def reduce(netlist, texts):
    """The netlist's top-level lines and the subcircuits that texts reach, those sorted by name.

    texts are the deck and every file it includes; their subcircuits may use the netlist's as well. Sorting
    makes the text the same whatever order a cell list gives, and keeps repeated definitions in their order."""
    top, blocks = parse(netlist)
    roots, others = [], []
    for text in texts:
        outer, inner = parse(text)
        roots += instances(outer)
        others += inner
    names = reached(roots + instances(top), blocks + others)
    kept = sorted((block for block in blocks if block.name in names), key=lambda block: block.name)
    return "\n".join(top + [line for block in kept for line in block.lines]) + "\n"


# ---------------------------------------------------------------------------
# Included files
# ---------------------------------------------------------------------------
def include_names(text):
    return [match.group(1) for match in map(INCLUDE.match, text.split("\n")) if match]


def included(text, written, base=RUN_FOLDER, seen=None):
    """Every file that text includes, recursively, as (place, content) pairs.

    A relative name is taken in the including file's folder, and written holds the run folder's own files by
    name. A file that cannot be found raises StoreError, as ngspice would stop there."""
    seen = set() if seen is None else seen
    found = []
    for name in include_names(text):
        if os.path.isabs(name):
            place = pathlib.Path(name)
        elif base == RUN_FOLDER:
            place = f"{RUN_FOLDER}/{name}"
        else:
            place = pathlib.Path(base) / name
        if str(place) in seen:
            continue
        seen.add(str(place))
        if isinstance(place, str):
            if name not in written:
                raise StoreError(f"the deck includes {name}, which the run does not write")
            content, folder = written[name], RUN_FOLDER
        else:
            if not place.is_file():
                raise StoreError(f"the deck includes {place}, which does not exist")
            content, folder = place.read_text(errors="replace"), place.parent
        found.append((str(place), content))
        found += included(content, written, folder, seen)
    return found


# ---------------------------------------------------------------------------
# Key
# ---------------------------------------------------------------------------
@functools.lru_cache(maxsize=None)
def ngspice_version():
    """ngspice's banner and the digest of its program, since this build's banner carries no real build date."""
    found = shutil.which("ngspice")
    if found is None:
        raise StoreError("ngspice is not on PATH")
    try:
        done = subprocess.run([found, "-v"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise StoreError(f"ngspice -v did not run: {error}") from error
    if done.returncode != 0 or "ngspice" not in done.stdout:
        raise StoreError(f"ngspice -v exited {done.returncode} without its version")
    return done.stdout + f"program {file_digest(found)}\n"


def placeheld(text, root=ROOT):
    """text with the project's root written as a placeholder, so that a copy of the project finds the same key."""
    for form in sorted({str(root), os.path.realpath(root)}, key=len, reverse=True):
        text = text.replace(form, PLACEHOLDER)
    return text


def file_digest(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for chunk in iter(lambda: handle.read(1 << 20), b""):
            digest.update(chunk)
    return digest.hexdigest()


def key(text, written, spiceinit, version, root=ROOT):
    """Key of an assembled deck: its text, every file it includes, the start-up file with its OSDI libraries, and
    the simulator's version, the project's root held as a placeholder throughout."""
    digest = hashlib.sha256()

    def add(label, content):
        data = content.encode() if isinstance(content, str) else content
        digest.update(f"{label}\0{len(data)}\0".encode() + data)

    add("ngspice", version)
    add("spiceinit", placeheld(spiceinit, root))
    for name in [match.group(1) for match in map(OSDI.match, spiceinit.split("\n")) if match]:
        if not os.path.isfile(name):
            raise StoreError(f"the start-up file loads {name}, which does not exist")
        add(f"osdi {placeheld(name, root)}", file_digest(name))
    add("deck", placeheld(text, root))
    for place, content in included(text, written):
        add(f"include {placeheld(place, root)}", placeheld(content, root))
    return digest.hexdigest()[:32]


def prepare(deck, corner, written=None, netlist=None, header=None, wscale=1.0, root=ROOT):
    """The assembled deck with its block netlist reduced to what the deck reaches, and its key."""
    written = written or {}
    title, header_text, wire_load, netlist_text, body = sim.parts(deck, corner, netlist, header, wscale)
    around = f"{title}\n{header_text}\n{wire_load}\n{body}\n"
    texts = [around] + [content for _, content in included(around, written)]
    text = sim.join(title, header_text, wire_load, reduce(netlist_text, texts), body)
    return text, key(text, written, corners.spiceinit(), ngspice_version(), root)


# ---------------------------------------------------------------------------
# Entries
# ---------------------------------------------------------------------------
@dataclasses.dataclass
class Outcome:
    log: str
    key: str
    reused: bool
    cpu: float
    broken: str = ""


def check_entry(entry, key):
    """The entry's manifest, or the reason that the entry cannot be used."""
    try:
        manifest = json.loads((entry / MANIFEST).read_text())
    except FileNotFoundError:
        return "it has no manifest"
    except (OSError, ValueError) as error:
        return f"its manifest cannot be read ({error})"
    if not isinstance(manifest, dict) or manifest.get("key") != key:
        return "its manifest holds another key"
    files = manifest.get("files")
    if not isinstance(files, dict) or manifest.get("log") not in files or manifest.get("deck") not in files:
        return "its manifest lists no deck and log"
    for name, entry_file in files.items():
        path = entry / name
        if not path.is_file():
            return f"{name} is missing"
        if path.stat().st_size != entry_file.get("size") or file_digest(path) != entry_file.get("sha256"):
            return f"{name} differs from its manifest"
    return manifest


def hand_over(entry, manifest, folder, name):
    """Copies the entry's files into the run folder, its deck and log under the run's name."""
    folder.mkdir(parents=True, exist_ok=True)
    for file_name in manifest["files"]:
        target = file_name
        if file_name == manifest["deck"]:
            target = f"{name}.sp"
        elif file_name == manifest["log"]:
            target = f"{name}.log"
        # a stale file is unlinked, not written through, in case it is a link to elsewhere
        (folder / target).unlink(missing_ok=True)
        shutil.copyfile(entry / file_name, folder / target)


def write_manifest(staging, key, name, seconds):
    files = {}
    for path in sorted(staging.iterdir()):
        if path.is_file():
            files[path.name] = {"size": path.stat().st_size, "sha256": file_digest(path)}
    manifest = {"key": key, "name": name, "deck": f"{name}.sp", "log": f"{name}.log", "cpu_s": seconds,
                "ngspice": ngspice_version().strip().split("\n")[1].strip("* "), "files": files}
    (staging / MANIFEST).write_text(json.dumps(manifest, indent=1) + "\n")
    return manifest


@contextlib.contextmanager
def locked(path, waiting=None):
    """Holds an exclusive lock on path; waiting() is called first if another holder makes this one wait."""
    with open(path, "a") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            if waiting is not None:
                waiting()
            fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def run(name, deck, folder, corner, written=None, netlist=None, header=None, wscale=1.0, store=None,
        report=None):
    """Runs deck in the run folder, or hands over the stored run of the same key; an Outcome.

    ngspice works in a staging folder of the store, and a finished run becomes an entry only once its log has
    passed, so a failed run leaves no entry. report, if given, gets a line for a wait or a broken entry."""
    store = pathlib.Path(store or FOLDER)
    folder = pathlib.Path(folder)
    written = written or {}
    report = report or (lambda line: None)
    text, found = prepare(deck, corner, written, netlist, header, wscale)
    store.mkdir(parents=True, exist_ok=True)
    entry = store / found
    broken = ""
    with locked(store / f"{found}.lock",
                lambda: report(f"{name}: waits for stored run {found}, which another run is making")):
        if entry.exists():
            manifest = check_entry(entry, found)
            if isinstance(manifest, dict):
                hand_over(entry, manifest, folder, name)
                log = (folder / f"{name}.log").read_text()
                sim.check_log(log)
                return Outcome(log, found, True, float(manifest.get("cpu_s", 0.0)))
            broken = manifest
            report(f"{name}: stored run {found} is broken ({broken}), so it is run again")
            shutil.rmtree(entry)
        # under the key's lock a staging folder of the key can only be left by a stopped run
        for stale in store.glob(f"{found}.*.new"):
            report(f"{name}: removes {stale.name}, a run of the key that was stopped before it finished")
            shutil.rmtree(stale)

        staging = pathlib.Path(tempfile.mkdtemp(prefix=f"{found}.", suffix=".new", dir=store))
        try:
            for file_name, content in written.items():
                (staging / file_name).write_text(content)
            cpu = {}
            try:
                log = sim.simulate(text, staging, name, cpu)
            except sim.SimError as error:
                hand_over_failed(staging, folder)
                raise sim.SimError(f"{error}".replace(str(staging), str(folder))) from error
            manifest = write_manifest(staging, found, name, cpu[name])
            staging.chmod(0o755)
            staging.rename(entry)
        finally:
            shutil.rmtree(staging, ignore_errors=True)
        hand_over(entry, manifest, folder, name)
        return Outcome(log, found, False, cpu[name], broken)


def hand_over_failed(staging, folder):
    """A failed run's files, in the run folder where its log is looked for."""
    folder.mkdir(parents=True, exist_ok=True)
    for path in staging.iterdir():
        if path.is_file():
            (folder / path.name).unlink(missing_ok=True)
            shutil.copyfile(path, folder / path.name)
