"""Reduced RC models of IHP SG13G2 nets, proven in ngspice behind real cells."""

__version__ = "0.1.0"
