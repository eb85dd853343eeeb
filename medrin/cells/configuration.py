from pathlib import Path

from .multiplier import read_table


class ConfigurationError(ValueError):
    pass


def library_table(configuration):
    """The [library] table of a signoff configuration."""
    settings = read_table(configuration, "[library] cells list", ConfigurationError)
    library = settings.get("library")
    if library is None:
        raise ConfigurationError(f"{configuration}: no [library] table with a cells key")
    if not isinstance(library, dict):
        raise ConfigurationError(f"{configuration}: [library] is {library!r}, not a table with a cells key")
    return library


def library_cells(configuration):
    """The cell names listed under [library] cells of a signoff configuration."""
    library = library_table(configuration)
    if "cells" not in library:
        raise ConfigurationError(f"{configuration}: [library] has no cells key")
    names = library["cells"]
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise ConfigurationError(f"{configuration}: [library] cells must be a list of cell names, not {names!r}")
    if not names:
        raise ConfigurationError(f"{configuration}: [library] cells is empty")
    return names


def layout_path(configuration):
    """The [library] layout path, with {cell} standing for the cell name."""
    path = library_table(configuration).get("layout")
    if not isinstance(path, str) or "{cell}" not in path:
        raise ConfigurationError(f"{configuration}: [library] layout must be a path with {{cell}} in it, not {path!r}")
    return path


def cell_layouts(configuration):
    """Each cell of [library] cells with its layout, where a [[cell]] table may name another, and None where it
    sets layout = "" because the cell has no layout yet."""
    pattern = layout_path(configuration)
    tables = read_table(configuration, "[[cell]] tables", ConfigurationError).get("cell", [])
    if not isinstance(tables, list) or not all(isinstance(table, dict) for table in tables):
        raise ConfigurationError(f"{configuration}: [[cell]] must be tables")
    layouts = {}
    for name in library_cells(configuration):
        path = pattern.replace("{cell}", name)
        for table in tables:
            if table.get("name") == name and "layout" in table:
                path = table["layout"]
                if not isinstance(path, str):
                    raise ConfigurationError(f"{configuration}: [[cell]] {name} layout must be a path, not {path!r}")
                break
        layouts[name] = Path(path) if path else None
    return layouts
