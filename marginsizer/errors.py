class InputError(Exception):
    """Bad input, reported with the file and, where known, the line."""

    def __init__(self, path, message, line=None):
        self.path = str(path)
        self.line = line
        self.message = message
        where = f"{self.path}:{line}" if line else self.path
        super().__init__(f"{where}: {message}")


class SimulationError(Exception):
    """An ngspice run that failed or printed something we could not read."""

    def __init__(self, deck, message, line=None):
        self.deck = str(deck)
        self.line = line
        where = f"{self.deck}:{line}" if line else self.deck
        super().__init__(f"{where}: {message}")


class NonConvergence(SimulationError):
    """ngspice found no solution for the circuit it was given."""
