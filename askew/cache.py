# Result cache keyed by deck hash

import hashlib
import json
import os
import tempfile
from pathlib import Path

# Raise when the meaning of a cached result changes
SCHEMA = 2


def prefix(ngspice_version, model_digest):
    """What a result depends on besides its deck's text: the schema, ngspice's version and the model files."""
    return f"schema {SCHEMA}\nngspice {ngspice_version}\nmodels {model_digest}\n"


class Cache:
    def __init__(self, folder, ngspice_version, model_digest):
        self.folder = Path(folder)
        self.prefix = prefix(ngspice_version, model_digest)
        self.hits = 0
        self.misses = 0

    def key(self, deck_text):
        return hashlib.sha256((self.prefix + deck_text).encode()).hexdigest()

    def _path(self, key):
        return self.folder / key[:2] / f"{key}.json"

    def get(self, deck_text):
        key = self.key(deck_text)
        path = self._path(key)
        try:
            record = json.loads(path.read_text())
        except (OSError, ValueError):
            self.misses += 1
            return None

        # A record that does not name its own key was cut off or mixed up, so it is never used
        if not isinstance(record, dict) or record.get("key") != key or "result" not in record:
            self.misses += 1
            return None
        self.hits += 1
        return record["result"]

    def put(self, deck_text, result):
        if "error" in result:
            raise ValueError("a failed run is never cached")
        key = self.key(deck_text)
        path = self._path(key)
        path.parent.mkdir(parents=True, exist_ok=True)

        # Write beside the target and rename, so a reader sees all of it or nothing
        handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=".part-")
        try:
            with os.fdopen(handle, "w") as stream:
                json.dump({"key": key, "result": result}, stream)
            os.replace(temporary, path)
        except BaseException:
            if os.path.exists(temporary):
                os.unlink(temporary)
            raise
        return key
