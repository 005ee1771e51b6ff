import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def read_config(path, locked=False):
    """The rows and bench names of a sign-off configuration and of everything it includes.

    Each row is marked locked when it comes from a locked limits file."""
    with open(ROOT / path, "rb") as handle:
        config = tomllib.load(handle)
    is_locked = locked or path.endswith(".limits.toml")
    rows, benches = [], []
    includes = config.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        more_rows, more_benches = read_config(included, is_locked)
        rows += more_rows
        benches += more_benches
    rows += [dict(spec, locked=is_locked) for spec in config.get("spec", [])]
    benches += [bench["name"] for bench in config.get("bench", [])]
    return rows, benches
