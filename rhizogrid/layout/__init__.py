"""Layout backend chooser.

laygo2 supplies the layout objects (Design, templates, grids). The klayout.db fallback is a later
issue: until it exists, a missing laygo2 is an error that says so, never a silent fallback. Only a
missing laygo2 itself is reported this way; any other import error (numpy, yaml, matplotlib, which
laygo2 imports but does not declare: design review, R5) is raised as it is.
"""


class BackendError(RuntimeError):
    pass


def backend():
    """Return the laygo2 module, or raise BackendError when laygo2 itself does not import."""
    try:
        import laygo2  # noqa: F401
        import laygo2.object.database  # noqa: F401
        import laygo2.object.template  # noqa: F401
    except ModuleNotFoundError as exc:
        if exc.name == "laygo2":
            raise BackendError(
                "laygo2 does not import (pip install laygo2==0.6.9); "
                "the klayout.db fallback is not built yet, so nothing is drawn") from exc
        raise
    return laygo2
