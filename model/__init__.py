"""The trip of iw_por as equations, fitted from block runs over the process."""
from .trip import Corner, falling_trip, rising_trip, pick_code, ModelError  # noqa: F401
from .process import Process  # noqa: F401
