from .function import Function, parse_function  # noqa: F401
from .library import Library, kit_liberty, read_library  # noqa: F401
from .reader import Header, index_grid, read_header  # noqa: F401
