from .reader import Header, index_grid, read_header  # noqa: F401
