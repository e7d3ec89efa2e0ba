# Project folders

from pathlib import Path

# ASKEW is installed editable from its checkout, so the project's root is the folder above the package
ROOT = Path(__file__).resolve().parent.parent


class ProjectError(ValueError):
    pass


def shown(path):
    """A path as a command names it: relative to the project's root where it lies below it."""
    path = Path(path)
    if path.is_absolute() and path.is_relative_to(ROOT):
        return path.relative_to(ROOT).as_posix()
    return str(path)


def required(path, what, how):
    """The path of a file or folder that a command reads; a missing one fails with what it is and how to name
    another."""
    if not Path(path).exists():
        raise ProjectError(f"{what} {path} is missing; {how}")
    return Path(path)
