# Result cache

import json

import pytest

from askew.cache import SCHEMA, Cache


def test_round_trip(tmp_path):
    print("a stored result reads back under its deck")
    cache = Cache(tmp_path, "45", "abc")
    cache.put("deck one", {"measures": {"tout": 1.0}})
    assert cache.get("deck one") == {"measures": {"tout": 1.0}}
    assert cache.get("deck two") is None
    assert (cache.hits, cache.misses) == (1, 1)


def test_key_covers_version_models_and_schema(tmp_path):
    print("the key changes with the deck, the ngspice version and the model files")
    base = Cache(tmp_path, "45", "abc").key("deck")
    assert Cache(tmp_path, "44", "abc").key("deck") != base
    assert Cache(tmp_path, "45", "abd").key("deck") != base
    assert Cache(tmp_path, "45", "abc").key("deck ") != base
    assert str(SCHEMA) in Cache(tmp_path, "45", "abc").prefix


def test_cut_off_file_is_never_read(tmp_path):
    print("a file cut off mid-write")
    cache = Cache(tmp_path, "45", "abc")
    cache.put("deck", {"measures": {"tout": 2.0}})
    path = next(tmp_path.rglob("*.json"))
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    assert cache.get("deck") is None


def test_record_under_wrong_key_is_never_read(tmp_path):
    print("a whole record filed under another key")
    cache = Cache(tmp_path, "45", "abc")
    cache.put("deck", {"measures": {"tout": 2.0}})
    path = next(tmp_path.rglob("*.json"))
    record = json.loads(path.read_text())
    record["key"] = "0" * 64
    path.write_text(json.dumps(record))
    assert cache.get("deck") is None


def test_failed_run_is_never_cached(tmp_path):
    cache = Cache(tmp_path, "45", "abc")
    with pytest.raises(ValueError):
        cache.put("deck", {"error": "measure failed"})
    assert not list(tmp_path.rglob("*.json"))
