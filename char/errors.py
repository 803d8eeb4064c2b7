class CharError(Exception):
    pass
