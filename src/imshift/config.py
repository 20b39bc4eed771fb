"""The library's signoff configuration as signoff reads it: signoff/imshift.toml and every file it includes."""
import tomllib
from dataclasses import dataclass
from pathlib import Path

CONFIG = Path("signoff/imshift.toml")


class ConfigError(RuntimeError):
    """The configuration or a file it includes is missing, unreadable or not of the form signoff reads."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    vddh: float
    temp: float
    res: str
    cap: str
    hbt: str
    lib: str

    def rail(self, name):
        volts = {"VDD": self.vdd, "VDDH": self.vddh, "VSS": 0.0}
        if name not in volts:
            raise ConfigError(f"no rail {name!r}; the slices have VDD, VDDH and VSS")
        return volts[name]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path} does not exist")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path} cannot be read: {error}") from None


def included(config=CONFIG, root="."):
    """The configuration and every file it includes, in the order signoff reads them, each as
    (path under root, its data)."""
    root = Path(root)
    found = []
    pending = [Path(config)]
    while pending:
        path = pending.pop(0)
        if path in [seen for seen, _ in found]:
            raise ConfigError(f"{path} is included twice, which signoff refuses")
        data = read(root / path)
        found.append((path, data))
        include = data.get("include", [])
        names = [include] if isinstance(include, str) else include
        if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
            raise ConfigError(f"{root / path}: include = {include!r} is neither a path nor a list of paths")
        pending += [Path(name) for name in names]
    return [(root / path, data) for path, data in found]


def includes(config=CONFIG, root="."):
    """The files that the configuration includes, itself left out."""
    return [path for path, _ in included(config, root)[1:]]


def corners(config=CONFIG, root="."):
    """Every [[corner]], with its supplies, temperature and Liberty path; an included file's corners come
    before those of the file that includes it."""
    found = []
    for path, data in reversed(included(config, root)):
        for entry in data.get("corner", []):
            try:
                libs = entry["lib"]
                if len(libs) != 1:
                    raise ConfigError(f"{path}: corner {entry['name']} names {len(libs)} Liberty files, not one")
                found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                    float(entry["params"]["vddh"]), float(entry["temp"]),
                                    entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"),
                                    libs[0]))
            except (KeyError, TypeError, ValueError) as error:
                raise ConfigError(f"{path}: a corner lacks or garbles {error}") from None
    names = [corner.name for corner in found]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ConfigError(f"{config}: corner {', '.join(twice)} is given twice, and each corner names its own Liberty file")
    if not found:
        raise ConfigError(f"{config} and the files it includes have no [[corner]]")
    return found


def rows(config=CONFIG, root="."):
    """Every [[spec]] row: {name: row}."""
    found = {}
    for path, data in included(config, root):
        for row in data.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise ConfigError(f"{path}: a [[spec]] row lacks its name or figure, which signoff refuses")
            if row["name"] in found:
                raise ConfigError(f"{path}: row {row['name']} is given twice, which signoff refuses")
            found[row["name"]] = row
    return found


def cells(config=CONFIG, root="."):
    """The library's cells, as [library] cells lists them."""
    found = []
    for path, data in included(config, root):
        library = data.get("library", {})
        names = library.get("cells", []) if isinstance(library, dict) else library
        if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
            raise ConfigError(f"{path}: [library] cells = {names!r} is not a list of names, which signoff refuses")
        found += names
    return found
