class DrawError(ValueError):
    pass
