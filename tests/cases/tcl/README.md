`small_pair.tcl` is generated: it is the Magic script that `cuecell` writes for the pair in `small_pair()` of `tests/test_layout.py`. After an intended change to the writer, regenerate it from the project root with `PYTHONPATH=. python3 tests/test_layout.py` and read the difference before committing.
