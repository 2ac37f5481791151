# Studies against the kit and signoff


class CornersError(Exception):
    pass
