#!/usr/bin/env python3
"""Results of single ngspice decks, kept by what the deck simulates.

A deck's key covers its own lines, the text of every subcircuit that it reaches through the files
it includes, the loose lines of those files, the size and time of the kit's model files and of
ngspice, and the .spiceinit. A subcircuit that the deck never reaches is left out, so a change to
the slicer leaves the key of the clock-path sweep as it was, and a planted slicer fault reruns
only the decks that hold a slicer.
"""
import fcntl
import hashlib
import os
import re
import shutil

# raise when the key's recipe changes, so older entries are never read under a new meaning
VERSION = "deck-cache 1"
KEPT = 64


class CacheError(Exception):
    pass


def logical_lines(text):
    """Lines with continuations joined and comment lines dropped"""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def included_path(line):
    """Path named by an .include or .lib line, or None"""
    fields = line.split()
    if fields and fields[0].lower() in (".include", ".inc", ".lib") and len(fields) > 1:
        return fields[1].strip("'\"")
    return None


def instance_of(line):
    """Subcircuit that an X line instantiates, or None for any other line"""
    if not line[:1] in ("x", "X"):
        return None
    names = [field for field in line.split()[1:] if "=" not in field]
    if not names:
        raise CacheError(f"cannot read the subcircuit of '{line}'")
    return names[-1].lower()


def parse(path):
    """Loose lines, subcircuit bodies by name and nested includes of one included file"""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise CacheError(f"cannot read {path}: {error.strerror}") from None
    loose, subcircuits, nested = [], {}, []
    current = None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            current = line.split()[1].lower()
            subcircuits.setdefault(current, []).append([line])
        elif word == ".ends":
            if current is None:
                raise CacheError(f"{path}: .ends without .subckt")
            subcircuits[current][-1].append(line)
            current = None
        elif current is not None:
            subcircuits[current][-1].append(line)
        elif included_path(line):
            nested.append(line)
        else:
            loose.append(line)
    if current is not None:
        raise CacheError(f"{path}: .subckt {current} has no .ends")
    return loose, subcircuits, nested


def stamp(path):
    try:
        status = os.stat(path)
    except OSError as error:
        raise CacheError(f"cannot read {path}: {error.strerror}") from None
    return f"{path} {status.st_size} {status.st_mtime_ns}"


def resolve(path, base):
    return path if os.path.isabs(path) else os.path.join(base, path)


def deck_key(deck, spiceinit, simulator, base):
    """Digest of everything that the deck's results depend on; base is the folder the deck runs in"""
    digest = hashlib.sha256()

    def add(label, text):
        data = text.encode()
        digest.update(f"{label} {len(data)}\n".encode())
        digest.update(data)

    add("version", VERSION)
    add("spiceinit", spiceinit)
    add("simulator", stamp(simulator))

    # the deck's own lines, with each include replaced below by what it brings in
    loose, subcircuits, stamps = [], {}, []
    wanted = []
    for line in logical_lines(deck):
        # a source that reads its own file would be kept by a key that never saw the file
        if re.search(r"\bfile\s*=", line, re.I):
            raise CacheError(f"the deck reads a file that its key cannot follow: '{line}'")
        path = included_path(line)
        if path is None:
            add("deck", line)
            name = instance_of(line)
            if name:
                wanted.append(name)
            continue
        path = resolve(path, base)
        file_loose, file_subcircuits, nested = parse(path)
        loose += file_loose
        for name, bodies in file_subcircuits.items():
            subcircuits.setdefault(name, []).extend(bodies)
        # a model file is too large to read for every deck: its line, size and time stand for it
        stamps += [f"{inner} | {stamp(resolve(included_path(inner), os.path.dirname(path)))}" for inner in nested]
    for line in loose:
        add("loose", line)
        name = instance_of(line)
        if name:
            wanted.append(name)
    for text in stamps:
        add("model", text)

    # every subcircuit reached from the deck, however deep; names not defined here are the kit's
    reached = set()
    while wanted:
        name = wanted.pop()
        if name in reached or name not in subcircuits:
            continue
        reached.add(name)
        for body in subcircuits[name]:
            for line in body[1:]:
                inner = instance_of(line)
                if inner:
                    wanted.append(inner)
    for name in sorted(reached):
        for body in subcircuits[name]:
            add(f"subckt {name}", "\n".join(body))
    return digest.hexdigest()[:24]


class Entry:
    """One deck's place in the cache, locked while it is read or made"""

    def __init__(self, cache, key):
        self.folder = os.path.join(cache, key)
        os.makedirs(cache, exist_ok=True)
        self.lock = open(os.path.join(cache, f"{key}.lock"), "w")

    def take(self, wait):
        """Lock the entry; without wait, give False when another run holds it"""
        try:
            fcntl.flock(self.lock, fcntl.LOCK_EX | (0 if wait else fcntl.LOCK_NB))
        except BlockingIOError:
            return False
        return True

    def release(self):
        self.lock.close()

    def done(self):
        return os.path.exists(os.path.join(self.folder, "done"))

    def copy_into(self, folder):
        """Copy the kept results into a run folder"""
        os.makedirs(folder, exist_ok=True)
        for name in os.listdir(os.path.join(self.folder, "files")):
            shutil.copy2(os.path.join(self.folder, "files", name), os.path.join(folder, name))

    def keep(self, folder, cpu):
        """Keep every file of a finished run folder; the entry counts once its done file exists"""
        shutil.rmtree(self.folder, ignore_errors=True)
        shutil.copytree(folder, os.path.join(self.folder, "files"))
        with open(os.path.join(self.folder, "done"), "w") as handle:
            handle.write(f"made in {folder} in {cpu:.1f} CPU s\n")


def prune(cache, keep=KEPT):
    """Remove all but the newest finished entries"""
    if not os.path.isdir(cache):
        return
    entries = [os.path.join(cache, name) for name in os.listdir(cache)
               if os.path.exists(os.path.join(cache, name, "done"))]
    entries.sort(key=lambda path: os.path.getmtime(os.path.join(path, "done")), reverse=True)
    for path in entries[keep:]:
        # leave an entry that another run is reading or making
        with open(f"{path}.lock", "w") as lock:
            try:
                fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                continue
            shutil.rmtree(path, ignore_errors=True)


def default_cache(root):
    return os.path.join(os.environ.get("CHAR_CACHE", os.path.join(root, "build", "char_cache")), "decks")
