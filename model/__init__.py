"""The trip of iw_por as equations, fitted from block runs at a process corner."""
from .trip import Corner, falling_trip, rising_trip, pick_code, ModelError  # noqa: F401
