import errno
import os
import secrets
import xml.etree.ElementTree as ElementTree
from contextlib import contextmanager
from pathlib import Path

GDS_HEADER = b"\x00\x06\x00\x02"


class WriteError(Exception):
    pass


class ReadError(Exception):
    pass


# READING

def read_gds(path):
    """A GDS file as a klayout.db.Layout, refusing a file that is no GDS stream."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path}: no such GDS file")
    with path.open("rb") as stream:
        head = stream.read(4)
    if head != GDS_HEADER:
        raise ReadError(f"{path}: not a GDS stream (no HEADER record at the start)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ReadError(f"{path}: unreadable GDS ({error})") from None
    return layout


def read_xml(path, what):
    path = Path(path)
    try:
        return ElementTree.parse(path).getroot()
    except FileNotFoundError:
        raise ReadError(f"{path}: no {what}") from None
    except (OSError, ElementTree.ParseError) as error:
        raise ReadError(f"{path}: unreadable {what} ({error})") from None


# WRITING


# The temporary file sits beside the target and keeps its suffix, because
# klayout.db picks the output format from the file name. It is made with
# os.open and mode 0666 rather than tempfile.mkstemp, whose 0600 would pass to
# the target, so the kernel applies the umask as it does for open().
def _create_beside(path):
    for _ in range(100):
        temporary = path.parent / f".{path.name}.{secrets.token_hex(4)}.tmp{path.suffix}"
        try:
            handle = os.open(temporary, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666)
        except FileExistsError:
            continue
        os.close(handle)
        return str(temporary)
    raise FileExistsError(errno.EEXIST, "no free temporary name", str(path.parent))


@contextmanager
def replacing(path):
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = _create_beside(path)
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
