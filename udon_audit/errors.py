"""Errors that the CLI turns into one clear line and exit code 2."""


class InputError(Exception):
    """Bad input: a missing file, a malformed LEF, a cell not in the GDS."""


class ToolMissing(InputError):
    """An EDA tool or the kit is not on this machine."""
