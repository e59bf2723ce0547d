import hashlib
import os
import shutil
import uuid
from pathlib import Path

from .spice import INCLUDE, RUNS, RunError

# an entry holding this file with its own key is a finished run of that very deck
KEY_FILE = "key.sha256"
LOG = "ngspice.log"
DECK = "deck.sp"


def key(job, setup, kit):
    """The digest of the deck, of every file it includes and of the simulator setup that runs it.

    Each include is hashed under the name the deck gives it, so two clones holding the same files give the same key.
    """
    hasher = hashlib.sha256()
    hasher.update(f"setup {setup}\0".encode())
    hasher.update(job.deck.encode() + b"\0" + "\0".join(job.raws).encode() + b"\0")

    names = {}
    for path in job.includes:
        name = Path(path).name
        if name in names:
            raise RunError(f"run {job.name}: includes {names[name]} and {path} share the name {name}")
        names[name] = Path(path)
    for name in sorted(names):
        try:
            content = names[name].read_bytes()
        except OSError as error:
            raise RunError(f"run {job.name}: include {names[name]} cannot be read ({error.strerror})") from error
        hasher.update(name.encode() + b"\0" + content + b"\0")

    # a deck may read only its own includes and the kit's models, which the setup digest covers
    for name in INCLUDE.findall(job.deck):
        name = name.strip("'\"")
        if name not in names and (Path(name).is_absolute() or not (kit.models / name).is_file()):
            raise RunError(f"run {job.name}: the deck reads {name}, which is neither one of its includes "
                           "nor a model file of the kit")
    return hasher.hexdigest()


class RunStore:
    """Finished runs, each in a folder named by its key."""

    def __init__(self, root=RUNS):
        self.root = Path(root)

    def entry(self, run_key):
        return self.root / run_key[:2] / run_key

    def failed_entry(self, run_key):
        return self.root / "failed" / run_key

    def find(self, run_key, raws):
        """The entry of a finished run, or None where it is missing, garbled or short of a raw file."""
        folder = self.entry(run_key)
        stamp = folder / KEY_FILE
        try:
            if stamp.read_text().strip() != run_key:
                return None
        except (OSError, UnicodeDecodeError):
            return None
        if not all((folder / name).is_file() for name in raws):
            return None
        return folder

    def put(self, run_key, files):
        """Files a finished run under its key and returns its folder.

        The files are written beside the store and moved into place in one rename, so that a build sharing the
        store never reads half an entry.
        """
        folder = self.entry(run_key)
        staging = self._staging(files)
        (staging / KEY_FILE).write_text(run_key + "\n")
        folder.parent.mkdir(parents=True, exist_ok=True)
        if folder.exists():
            shutil.rmtree(folder, ignore_errors=True)
        try:
            os.rename(staging, folder)
        except OSError:
            # another build filed the same run first
            shutil.rmtree(staging, ignore_errors=True)
        return folder

    def put_failed(self, run_key, files):
        """Keeps a failed run's deck and log for reading, where no lookup finds them."""
        folder = self.failed_entry(run_key)
        staging = self._staging(files)
        if folder.exists():
            shutil.rmtree(folder, ignore_errors=True)
        folder.parent.mkdir(parents=True, exist_ok=True)
        try:
            os.rename(staging, folder)
        except OSError:
            shutil.rmtree(staging, ignore_errors=True)
        return folder

    def _staging(self, files):
        staging = self.root / "staging" / uuid.uuid4().hex
        staging.mkdir(parents=True)
        for name, content in files.items():
            (staging / name).write_bytes(content)
        return staging
