"""Environment and failure of the command benches."""
import math
import os
import sys


class Bench:
    def __init__(self, name):
        self.name = name

    def fail(self, message):
        print(f"{self.name}: {message}", file=sys.stderr)
        sys.exit(1)

    def environment(self, name):
        value = os.environ.get(name)
        if value is None or value == "":
            self.fail(f"{name} is not set")
        return value

    def number(self, name):
        text = self.environment(name)
        try:
            value = float(text)
        except ValueError:
            self.fail(f"{name} = '{text}' is not a number")
        if not math.isfinite(value):
            self.fail(f"{name} = '{text}' is not finite")
        return value
