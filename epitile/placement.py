from dataclasses import dataclass, field, replace

SIDES = ("north", "south", "east", "west")
DEVICE_KINDS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUPPLIES = ("VDD", "VSS")


class PlacementError(Exception):
    pass


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise PlacementError(f"empty box {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)


@dataclass
class Device:
    name: str
    kind: str
    w: int
    l: int
    fingers: int
    x: int
    y: int
    terminals: dict
    dummy: bool = False
    orientation: str = "R0"

    @property
    def finger_width(self):
        return self.w // self.fingers


@dataclass
class Shape:
    layer: str
    box: Box
    net: str = None


@dataclass
class Pin:
    name: str
    layer: str
    box: Box
    side: str


@dataclass
class Label:
    name: str
    layer: str
    box: Box


@dataclass
class Child:
    """An instance of another placement: turned a quarter anticlockwise (rotate), flipped left to right (flip_x)
    or upside down (flip_y), then moved."""

    placement: "Placement"
    name: str
    dx: int
    dy: int
    flip_x: bool = False
    flip_y: bool = False
    nets: dict = field(default_factory=dict)
    rotate: bool = False

    def box(self, box):
        """A box of the child's placement in the parent's frame."""
        x0, y0, x1, y1 = box.x0, box.y0, box.x1, box.y1
        if self.rotate:
            x0, y0, x1, y1 = -y1, x0, -y0, x1
        if self.flip_x:
            x0, x1 = -x1, -x0
        if self.flip_y:
            y0, y1 = -y1, -y0
        return Box(x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy)


@dataclass
class Placement:
    """Everything the netlister and the GDS writer know of a cell."""

    name: str
    ports: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    ring: list = field(default_factory=list)
    children: list = field(default_factory=list)
    boundary: Box = None
    access: dict = field(default_factory=dict)
    lanes: dict = field(default_factory=dict)
    stacks: dict = field(default_factory=dict)

    def add_shape(self, layer, box, net=None):
        shape = Shape(layer, box, net)
        self.shapes.append(shape)
        return shape

    def add_device(self, device):
        if device.kind not in DEVICE_KINDS:
            raise PlacementError(f"device {device.name}: kind '{device.kind}' is not one of {DEVICE_KINDS}")
        if any(existing.name == device.name for existing in self.devices):
            raise PlacementError(f"device name {device.name} is used twice in {self.name}")
        self.devices.append(device)
        return device

    def add_pin(self, name, layer, box, side):
        if side not in SIDES:
            raise PlacementError(f"pin {name}: side '{side}' is not one of {SIDES}")
        if name not in self.ports:
            raise PlacementError(f"pin {name} is not a port of {self.name}")
        self.pins.append(Pin(name, layer, box, side))

    def add_label(self, name, layer, box):
        """A net name on metal in this cell, for a net that is no port."""
        if name in self.ports:
            raise PlacementError(f"label {name} is a port of {self.name}: give it a pin")
        self.labels.append(Label(name, layer, box))

    def flat_devices(self, offset=0, sign=1, prefix=""):
        """Every device of the cell and of its children, named by instance path, with x in this cell's frame."""
        for device in self.devices:
            yield replace(device, name=prefix + device.name, x=offset + sign * device.x)
        for child in self.children:
            # a turned child's devices keep their own x, which is then no position in this frame
            inner = -sign if child.flip_x else sign
            yield from child.placement.flat_devices(offset + sign * child.dx, inner, f"{prefix}{child.name}/")

    def nets(self):
        names = set()
        for device in self.devices:
            names.update(device.terminals.values())
        return names

    def bbox(self):
        boxes = [shape.box for shape in self.shapes]
        if not boxes:
            raise PlacementError(f"{self.name} has no shapes")
        return Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes),
                   max(b.x1 for b in boxes), max(b.y1 for b in boxes))

    def check(self):
        """Consistency of ports, pins and dummies, before anything is written."""
        if not self.ports:
            raise PlacementError(f"{self.name} has no ports")
        nets = self.nets()
        for port in self.ports:
            if port not in nets and not any(c.nets and port in c.nets.values() for c in self.children):
                raise PlacementError(f"port {port} of {self.name} reaches no device")
        labelled = {pin.name for pin in self.pins}
        missing = [port for port in self.ports if port not in labelled]
        if missing:
            raise PlacementError(f"{self.name}: ports {missing} have no pin on metal")
        for device in self.devices:
            if device.dummy:
                values = set(device.terminals.values())
                if len(values) != 1 or values.pop() not in SUPPLIES:
                    raise PlacementError(f"dummy {device.name} is not tied to one supply: {device.terminals}")
            if device.w % device.fingers:
                raise PlacementError(f"device {device.name}: w {device.w} nm does not split into {device.fingers} fingers")
