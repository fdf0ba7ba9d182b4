# ----------------------------------------------------------------------------
# templates.py    Jinja2 environment for netlists and benches
# ----------------------------------------------------------------------------
from pathlib import Path

import jinja2

TEMPLATE_DIR = Path(__file__).parent / "templates"

environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(TEMPLATE_DIR)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


def render(name, **values):
    return environment.get_template(name).render(**values)
