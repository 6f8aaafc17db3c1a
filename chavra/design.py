import tomllib
from pathlib import Path


class DesignError(Exception):
    pass


def load(path: Path) -> dict:
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise DesignError(f"{path}: file not found")
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not TOML ({error})")
    data["source"] = str(path)
    return data
