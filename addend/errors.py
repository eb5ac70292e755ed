# ==============================================================================
# errors.py               bench failures
# ==============================================================================


class BenchError(Exception):
    """A bench found a dead circuit, a garbled file or no answer; it prints no figure."""
