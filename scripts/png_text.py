# ------------------------------------------------------------------------------
# png_text.py   Comment chunk for generated PNG files
# ------------------------------------------------------------------------------

import struct
import zlib


def label(path, words):
    """Add a tEXt chunk to a PNG, before its IEND chunk."""
    data = open(path, "rb").read()
    end = data.rfind(b"IEND") - 4
    if end < 8:
        raise ValueError(f"{path} is not a PNG")
    body = b"Comment\0" + words.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    open(path, "wb").write(data[:end] + chunk + data[end:])
