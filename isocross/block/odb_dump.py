"""Write a routed DEF as JSON through OpenROAD's database.

Run as `openroad -no_init -no_splash -python -exit odb_dump.py DEF TECH_LEF CELL_LEF JSON`. Coordinates
are database units, names are written as odb keeps them (with the DEF escapes).
"""

import json
import os
import sys

import odb

WOP_OPCODE_MASK = 0x1F
WOP_OPERAND = 11
WOP_RECT = 14


class DumpError(Exception):
    pass


def fail(message):
    print(f"ERROR: {message}", file=sys.stderr)
    sys.exit(2)


def cut_count(via):
    return sum(1 for box in via.getBoxes() if box.getTechLayer() is not None
               and box.getTechLayer().getType() == "CUT")


def rect_patches(net, wire):
    # the decoder reports a RECT patch but its getRect takes int references, which
    # the Python binding cannot fill, so the offsets are read from the raw opcodes
    patches = []
    length = wire.length()
    for index in range(length):
        if wire.getOpcode(index) & WOP_OPCODE_MASK != WOP_RECT:
            continue
        operands = [index + step for step in (1, 2, 3)]
        if operands[-1] >= length or any(wire.getOpcode(i) & WOP_OPCODE_MASK != WOP_OPERAND for i in operands):
            raise DumpError(f"net {net.getName()}: RECT patch at wire index {index} lacks its three offsets")
        patches.append([wire.getData(index), *(wire.getData(i) for i in operands)])
    return patches


def layer_width(net, layer, rule):
    if rule is None:
        return layer.getWidth()
    layer_rule = rule.getLayerRule(layer)
    if layer_rule is None:
        raise DumpError(f"net {net.getName()}: rule {rule.getName()} has no width on {layer.getName()}")
    return layer_rule.getWidth()


def decode_wire(net):
    wire = net.getWire()
    segments, vias, patches = [], [], []
    if wire is None:
        return segments, vias, patches

    raw_patches = rect_patches(net, wire)
    decoder = odb.dbWireDecoder()
    decoder.begin(wire)
    layer = rule = point = None
    while True:
        op = decoder.next()
        if op == odb.dbWireDecoder.END_DECODE:
            break

        if op == odb.dbWireDecoder.PATH:
            layer, rule, point = decoder.getLayer(), None, None
        elif op == odb.dbWireDecoder.RULE:
            rule = decoder.getRule().getNonDefaultRule()
        elif op in (odb.dbWireDecoder.POINT, odb.dbWireDecoder.POINT_EXT):
            if op == odb.dbWireDecoder.POINT:
                x, y = decoder.getPoint()
            else:
                x, y, _ = decoder.getPoint_ext()
            # a repeated point adds no wire
            if point is not None and (x, y) != point:
                width = layer_width(net, layer, rule)
                segments.append([layer.getName(), point[0], point[1], x, y, width])
            point = (x, y)
        elif op in (odb.dbWireDecoder.TECH_VIA, odb.dbWireDecoder.VIA):
            via = decoder.getTechVia() if op == odb.dbWireDecoder.TECH_VIA else decoder.getVia()
            lower, upper = via.getBottomLayer(), via.getTopLayer()
            if point is None or layer.getName() not in (lower.getName(), upper.getName()):
                raise DumpError(f"net {net.getName()}: via {via.getName()} does not sit on the path's layer")
            vias.append([point[0], point[1], lower.getName(), upper.getName(), cut_count(via), via.getName()])
            layer = upper if layer.getName() == lower.getName() else lower
        elif op == odb.dbWireDecoder.RECT:
            if point is None or not raw_patches:
                raise DumpError(f"net {net.getName()}: RECT patch without a point or without its offsets")
            dx0, dy0, dx1, dy1 = raw_patches.pop(0)
            patches.append([layer.getName(), point[0] + dx0, point[1] + dy0, point[0] + dx1, point[1] + dy1])
        elif op in (odb.dbWireDecoder.ITERM, odb.dbWireDecoder.BTERM):
            continue
        else:
            names = {getattr(odb.dbWireDecoder, key): key for key in dir(odb.dbWireDecoder) if key.isupper()}
            raise DumpError(f"net {net.getName()}: wire opcode {names.get(op, op)} is not handled")

    if raw_patches:
        raise DumpError(f"net {net.getName()}: {len(raw_patches)} RECT patches were not reported by the decoder")
    return segments, vias, patches


def routing_shapes(shapes, where):
    result = []
    for shape in shapes:
        if shape.isVia():
            raise DumpError(f"{where}: a via in the pin geometry is not handled")
        layer = shape.getTechLayer()
        if layer.getType() == "ROUTING":
            result.append([layer.getName(), shape.xMin(), shape.yMin(), shape.xMax(), shape.yMax()])
    return result


def instance_pin(iterm):
    instance = iterm.getInst()
    terminal = iterm.getMTerm()
    iterator = odb.dbITermShapeItr()
    iterator.begin(iterm)
    shapes = []
    shape = odb.dbShape()
    while iterator.next(shape):
        shapes.append(shape)
        shape = odb.dbShape()
    where = f"{instance.getName()}:{terminal.getName()} ({instance.getMaster().getName()})"
    return {"instance": instance.getName(), "pin": terminal.getName(), "io": terminal.getIoType(),
            "shapes": routing_shapes(shapes, where)}


def top_port(bterm):
    shapes = [box for pin in bterm.getBPins() for box in pin.getBoxes()]
    return {"instance": "", "pin": bterm.getName(), "io": bterm.getIoType(),
            "shapes": routing_shapes(shapes, f"port {bterm.getName()}")}


def dump_net(net):
    record = {"name": net.getName(), "use": net.getSigType(), "special": bool(net.isSpecial())}
    # supply nets reach every cell, so only their names are written
    if record["special"] or record["use"] in ("POWER", "GROUND"):
        return record
    record["connections"] = ([instance_pin(iterm) for iterm in net.getITerms()]
                             + [top_port(bterm) for bterm in net.getBTerms()])
    record["segments"], record["vias"], record["patches"] = decode_wire(net)
    return record


def dump_component(instance):
    box = instance.getBBox()
    x, y = instance.getLocation()
    return {"name": instance.getName(), "cell": instance.getMaster().getName(), "x": x, "y": y,
            "orient": instance.getOrient(), "status": instance.getPlacementStatus(),
            "box": [box.xMin(), box.yMin(), box.xMax(), box.yMax()]}


def main(argv):
    if len(argv) != 5:
        fail("usage: odb_dump.py DEF TECH_LEF CELL_LEF JSON")
    def_path, tech_lef, cell_lef, json_path = argv[1:]
    for path in (def_path, tech_lef, cell_lef):
        if not os.path.isfile(path):
            fail(f"{path}: no such file")

    database = odb.dbDatabase.create()
    for path in (tech_lef, cell_lef):
        if odb.read_lef(database, path) is None:
            fail(f"{path}: odb could not read the LEF")
    chip = odb.read_def(database.getTech(), def_path)
    block = chip.getBlock() if chip is not None else None
    if block is None:
        fail(f"{def_path}: odb could not read the DEF")

    nets = list(block.getNets())
    special = sum(1 for net in nets if net.isSpecial())
    try:
        design = {
            "def": def_path,
            "design": block.getName(),
            "dbu": block.getDbUnitsPerMicron(),
            "components": [dump_component(instance) for instance in block.getInsts()],
            "nets": [dump_net(net) for net in nets],
            "counts": {"components": len(block.getInsts()), "ports": len(block.getBTerms()),
                       "nets": len(nets) - special, "special_nets": special},
        }
    except DumpError as error:
        fail(f"{def_path}: {error}")

    with open(json_path + ".part", "w") as stream:
        json.dump(design, stream)
    os.replace(json_path + ".part", json_path)


main(sys.argv)
