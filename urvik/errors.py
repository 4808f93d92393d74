"""One exception type per kind of user-facing failure; the CLI prints each as one line and exits non-zero."""


class UrvikError(Exception):
    """Base: the message is the one line shown to the user."""


class ToolMissing(UrvikError):
    pass


class SpecError(UrvikError):
    pass


class CornerError(UrvikError):
    pass


class SimulationError(UrvikError):
    """A deck that crashed, did not converge, timed out or did not report its results."""
