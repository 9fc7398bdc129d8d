"""Liberty (.lib) reading: generic groups/attributes and the library header."""

from ifstac.liberty.reader import (
    Attr,
    Group,
    LibertyHeader,
    OperatingConditions,
    parse_liberty,
    read_header,
    read_liberty,
)

__all__ = [
    "Attr",
    "Group",
    "LibertyHeader",
    "OperatingConditions",
    "parse_liberty",
    "read_header",
    "read_liberty",
]
