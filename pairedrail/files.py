import os
import tempfile
from pathlib import Path

from .errors import PairedrailError


def replace(path, content):
    """Write content to a temporary file beside path, then rename it over path.

    content is text, or a function that writes the file whose Path it is given (a GDS writer). An
    existing file keeps its mode; a new one gets the umask's. Nothing is left behind on a failure.
    """
    path = Path(path)
    if not path.parent.is_dir():
        raise PairedrailError(f"folder {path.parent} does not exist")
    if path.exists():
        mode = path.stat().st_mode & 0o777
    else:
        umask = os.umask(0)
        os.umask(umask)
        mode = 0o666 & ~umask
    # the temporary keeps the suffix, from which layout writers take the format
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.stem}.", suffix=path.suffix)
    os.close(handle)
    temporary = Path(temporary)
    try:
        if callable(content):
            content(temporary)
        else:
            temporary.write_text(content)
        os.chmod(temporary, mode)
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise
