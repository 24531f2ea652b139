import argparse


class InputError(Exception):
    pass


class Usage(argparse.ArgumentParser):
    def error(self, message):
        raise InputError(message)


def read_list(path):
    """GDS paths of the cells named in a sweep list, one name a line, beside the list."""
    try:
        names = [line.strip() for line in path.read_text().splitlines()]
    except FileNotFoundError:
        raise InputError(f"no cell list at {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"can't read the cell list {path}: {error}") from None
    names = [name for name in names if name]
    if not names:
        raise InputError(f"the cell list {path} names no cell")
    return [path.parent / f"{name}.gds" for name in names]


def cell_paths(gds, listing):
    """The GDS files given one by one and those of a sweep list; at least one."""
    paths = list(gds)
    if listing is not None:
        paths += read_list(listing)
    if not paths:
        raise InputError("give GDS files or --list")
    return paths
