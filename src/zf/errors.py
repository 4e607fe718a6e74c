"""One-line user errors: field or tool named, fix given. The CLI prints them without a traceback."""


class ZfError(Exception):
    pass
