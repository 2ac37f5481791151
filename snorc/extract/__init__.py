# Magic extraction


class ExtractError(Exception):
    pass
