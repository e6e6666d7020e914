# The shared package: an editable install names this tree's absolute path, which a fault's copy would import

What failed: the benches' shared code became one package (python/ustapll, python/pyproject.toml) installed into
build/venv by `make setup`. The first install tried, pip's editable install (`pip install --no-build-isolation
--no-index --no-deps -e python` with setuptools in a scratch environment), writes a path hook
(`__editable___ustapll_0_1_0_finder.py`) that maps the package to the absolute path of the tree that installed it.
signoff's faults check plants each fault in a copy of the project and its build, venv included: in that copy
`import ustapll` would load the original tree's package, and the package finds the project's files from its own
place (rnm.py the model and the logic, curves.py and measure.py analog/ and the model bench's decks), so the copy
would simulate the original design, not the patched one, and a planted fault would go uncaught. Before the package,
each bench put its own tree's python/ on sys.path and so always imported the copy's.

Cause: an editable install is not relocatable: the path it records is absolute.

Fix: `make setup` installs the package in place itself: a path file `ustapll.pth` in the environment's
site-packages that names python/ relative to site-packages (`../../../../../python`), so that a copy of the project
with its build imports its own package; setup then checks that the environment imports this tree's package, and
tests/test_package.py checks that the line is relative and that a copy of the layout imports the copy's package.
No registry is asked for the package (pip and setuptools are not needed for it).
