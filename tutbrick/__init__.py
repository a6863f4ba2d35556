# Tutbrick

from .views import DrawError, draw, write

__all__ = ["DrawError", "draw", "write"]
