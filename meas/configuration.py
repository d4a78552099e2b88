"""A signoff configuration read with the files that it includes."""

import os
import tomllib


class ConfigurationError(Exception):
    pass


def read_toml(path):
    if not os.path.isfile(path):
        raise ConfigurationError(f"{path}: no such configuration")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise ConfigurationError(f"{path}: {error}")


def parts(path):
    """The included files in their order, then the configuration itself."""
    config = read_toml(path)
    included = config.get("include", [])
    if isinstance(included, str):
        included = [included]
    return [read_toml(name) for name in included] + [config]
