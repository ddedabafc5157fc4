"""One error type for everything a user can get wrong: the CLI prints it on one line and exits non-zero."""


class PatapError(Exception):
    """A user-facing error: what was wrong and what would be right, in one line."""
