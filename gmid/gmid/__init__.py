"""gm/ID sizing of the 5 V SKY130 devices: swept tables, a lookup and the sizing sheets."""

from .lookup import TableError, load_table, lookup

__all__ = ["TableError", "load_table", "lookup"]
