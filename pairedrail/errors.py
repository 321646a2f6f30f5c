class PairedrailError(Exception):
    """An error the command line reports in one line, with exit status 2."""
