"""Codes that training hands to the transistor lane."""

from dataclasses import asdict, dataclass

DCC_BITS = 7
PI_BITS = 8
VREF_BITS = 7


@dataclass
class Codes:
    dcc_tx: int = 64
    dcc_rx: int = 64
    pi: int = 0
    vref_even: int = 64
    vref_odd: int = 64
    word_shift: int = 0

    def figures(self):
        return {f"{name}_code": value for name, value in asdict(self).items()}

    @classmethod
    def parse(cls, text):
        """From 'dcc_tx=N,dcc_rx=N,...' as typed on a command line."""
        fields = {}
        for item in text.split(","):
            name, _, value = item.partition("=")
            if name.strip() not in cls.__dataclass_fields__ or not value.strip().lstrip("-").isdigit():
                raise ValueError(f"not a code: {item!r}")
            fields[name.strip()] = int(value)
        return cls(**fields)
