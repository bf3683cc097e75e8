# Template rendering

from jinja2 import Environment, PackageLoader, StrictUndefined

# One environment for every schematic, symbol, deck and model template of the package
ENVIRONMENT = Environment(loader=PackageLoader("bamboo_tank", "templates"), undefined=StrictUndefined,
                          keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def render(name, **values):
    """The text of one template of bamboo_tank/templates."""
    return ENVIRONMENT.get_template(name).render(**values)
