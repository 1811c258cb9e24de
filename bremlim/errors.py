"""The base of every error that a user's input, a deck or a run can cause."""


class BremlimError(Exception):
    """Commands print these as one line and exit non-zero, with no traceback."""


def one_line(error):
    return " ".join(str(error).split())
