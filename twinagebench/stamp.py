import hashlib
import re
from dataclasses import dataclass
from pathlib import Path

from . import TwinageError

FIELDS = ("runs digest", "reading digest", "simulator setup")
LINE = re.compile(r"(runs digest|reading digest|simulator setup): (\S*)")
DIGEST = re.compile(r"[0-9a-f]{64}")
# a file names its digests within its first lines, before any table
HEAD = 4000


class CurrencyError(TwinageError):
    pass


@dataclass(frozen=True)
class Stamp:
    """What a generated file was made from: the store keys of its runs, the code that read them and the simulator.

    A file made from no run carries no simulator setup.
    """
    runs: str
    reading: str
    setup: str = None

    def lines(self):
        found = [f"runs digest: {self.runs}", f"reading digest: {self.reading}"]
        if self.setup is not None:
            found.append(f"simulator setup: {self.setup}")
        return found

    @classmethod
    def of(cls, keys, reading, setup):
        """The stamp of a file made from the runs of the given store keys."""
        return cls(digest_of(sorted(keys)), reading, setup if keys else None)

    @classmethod
    def derived(cls, reading, inputs):
        """The stamp of a file made from other generated files, whose stamps are given, by code of this reading digest."""
        inputs = list(inputs)
        setups = {stamp.setup for stamp in inputs if stamp.setup is not None}
        if len(setups) > 1:
            raise CurrencyError("the files read were run on different simulator setups")
        return cls(digest_of(sorted(stamp.runs for stamp in inputs)),
                   digest_of([reading] + sorted(stamp.reading for stamp in inputs)),
                   setups.pop() if setups else None)

    def comment(self, opening, closing=""):
        """The stamp's lines as comments of a file's own syntax, such as '/* ' and ' */' or '# '."""
        return [f"{opening}{line}{closing}" for line in self.lines()]


# the stamp a generated file is written with until the currency check stamps it from its rendered decks
UNSTAMPED = Stamp("0" * 64, "0" * 64, "0" * 64)


def digest_of(lines):
    """sha256 over lines of text, each ended by a newline."""
    return hashlib.sha256("".join(f"{line}\n" for line in lines).encode()).hexdigest()


def read(path):
    """The stamp that a generated file carries. A missing, repeated or garbled digest line is refused."""
    path = Path(path)
    try:
        if path.suffix == ".png":
            from PIL import Image
            with Image.open(path) as image:
                text = image.text.get("Description", "")
        else:
            text = path.read_bytes()[:HEAD].decode("utf-8", errors="replace")
    except OSError as error:
        raise CurrencyError(f"{path} cannot be read ({error.strerror or error})") from error
    return parse(text, path)


def parse(text, path):
    found = {}
    for match in LINE.finditer(text):
        name, value = match.group(1), match.group(2).rstrip("\"',")
        if name in found:
            raise CurrencyError(f"{path} carries its {name} twice")
        if not DIGEST.fullmatch(value):
            raise CurrencyError(f"{path}: its {name} {value!r} is no sha256 digest")
        found[name] = value
    for name in FIELDS[:2]:
        if name not in found:
            raise CurrencyError(f"{path} carries no {name}")
    return Stamp(found["runs digest"], found["reading digest"], found.get("simulator setup"))
