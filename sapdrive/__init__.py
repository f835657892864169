"""sapdrive: the Python side of the sapdrive buffer macro.

Submodules:
    measure  figures from ngspice bench output (settling, wake, loop, currents, logs)
    trim     the production trim search over the 5-bit offset DAC

The submodules are not imported here, so ``import sapdrive.measure`` costs only numpy.
"""

__all__ = ["measure", "trim"]
