import os
import tempfile
from contextlib import contextmanager
from pathlib import Path


class WriteError(Exception):
    pass


# The temporary file sits beside the target and keeps its suffix, because
# klayout.db picks the output format from the file name.
@contextmanager
def replacing(path):
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=f".tmp{path.suffix}")
        os.close(handle)
    except OSError as error:
        raise WriteError(f"{path}: cannot write ({error.strerror or error})") from None
    try:
        yield temporary
        os.replace(temporary, path)
    except OSError as error:
        raise WriteError(f"{path}: cannot write ({error.strerror or error})") from None
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)


def write_text(path, text):
    with replacing(path) as temporary:
        with open(temporary, "w") as stream:
            stream.write(text)
