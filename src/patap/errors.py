"""One error type for everything a user can get wrong: the CLI prints it on one line and exits 2. A step of a
sign-off that raises is not the user's error but a finding: `attempt` turns it into the reason the step gave no
result, which the sign-off reports as a miss."""


class PatapError(Exception):
    """A user-facing error: what was wrong and what would be right, in one line."""


class CannotRun(PatapError):
    """A step that cannot run on what it was given (a net the benches read is missing from the layout)."""


def attempt(call):
    """(call(), None), or (None, why): "not run: ..." for CannotRun, "failed: ..." for any other error. A parser
    meeting what a damaged layout gives may raise anything; that is a miss to read, never a pass."""
    try:
        return call(), None
    except CannotRun as err:
        return None, f"not run: {err}"
    except PatapError as err:
        return None, f"failed: {err}"
    except Exception as err:
        return None, f"failed: {type(err).__name__}: {err}"
