"""Sampled z-domain model of the nenuphar-clock loop"""

from .analysis import model_error_pct, settling_window, wake_response
from .params import Corner, Registers, corner, load
from .plant import Plant

__all__ = ["Corner", "Plant", "Registers", "corner", "load", "model_error_pct", "settling_window", "wake_response"]
