"""Shape queries shared by the layout tests."""

import dataclasses

import klayout.db as db

from buds.layout import primitives as prim


def shapes(cell, layer_name):
    return [shape.box for shape in cell.shapes(prim.layer_index(cell.layout(), layer_name)).each()
            if not shape.is_text()]


def labels(cell, layer_name):
    return {shape.text.string: db.Point(shape.text.x, shape.text.y)
            for shape in cell.shapes(prim.layer_index(cell.layout(), layer_name)).each() if shape.is_text()}


def labelled_shape(cell, metal, name):
    point = labels(cell, f"{metal}.label")[name]
    boxes = [box for box in shapes(cell, metal) if box.contains(point)]
    assert boxes, f"{name} label lies on no {metal}"
    return boxes


def changed(devices, name, **fields):
    devices = dict(devices)
    devices[name] = dataclasses.replace(devices[name], **fields)
    return devices
