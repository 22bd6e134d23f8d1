"""ledgm: sizing, layout and sign-off of the gm-degenerated output buffer of a display source driver."""

__version__ = "0.1.0"

from .panel import Panel  # noqa: E402
from .sizing import Point, size_buffer  # noqa: E402
