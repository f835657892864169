# --------------------------------------------------------------------------------------------------
# sapdrive: the buffer's Python (measure, post, trim)
# --------------------------------------------------------------------------------------------------
# Submodules are not imported here: import sapdrive.measure costs only numpy.

__all__ = ["measure", "post", "trim"]
