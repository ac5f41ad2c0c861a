"""Polygon counts per layer as KLayout and gdstk read one GDS file."""

from collections import Counter


class ReaderError(Exception):
    pass


def klayout_counts(path):
    import klayout.db as db

    try:
        layout = db.Layout()
        layout.read(str(path))
        top = layout.top_cell()
        if top is None:
            raise ValueError("no single top cell")
        counts = Counter()
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            shapes = top.begin_shapes_rec(index)
            while not shapes.at_end():
                if shapes.shape().is_polygon() or shapes.shape().is_box():
                    counts[info.layer, info.datatype] += 1
                shapes.next()
        return counts
    except Exception as error:
        raise ReaderError(f"klayout.db could not read {path}: {error}") from None


def gdstk_counts(path):
    import gdstk

    try:
        library = gdstk.read_gds(str(path))
        tops = library.top_level()
        if len(tops) != 1:
            raise ValueError(f"{len(tops)} top cells")
        return Counter((polygon.layer, polygon.datatype) for polygon in tops[0].get_polygons())
    except Exception as error:
        raise ReaderError(f"gdstk could not read {path}: {error}") from None
