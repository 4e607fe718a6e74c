# A made-up checklist for the zf unmet tests.
items:
  - {id: by_test, what: an item proved by two tests, proof: {tests: ["tests/x.py::test_a", "tests/x.py::test_b[p]"]}}
  - {id: by_result, what: an item proved by a result file, proof: {result: {file: thing_signoff.json, key: pass}}}
