# --------------------------------------------------------------------------------------------------
# sapdrive: the buffer's Python (measure, post, trim, model, trim yield, command-bench runs)
# --------------------------------------------------------------------------------------------------
# Submodules are not imported here: import sapdrive.measure costs only numpy.

__all__ = ["measure", "post", "trim", "model", "trimyield", "ngspice", "blockrun"]
