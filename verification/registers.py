from dataclasses import dataclass
from pathlib import Path

from systemrdl import RDLCompileError, RDLCompiler
from systemrdl.node import RegNode

SOURCE = Path(__file__).resolve().parents[1] / "rtl" / "registers.rdl"


@dataclass(frozen=True)
class Field:
    name: str
    lsb: int
    width: int
    reset: int | None
    readable: bool
    writable: bool

    @property
    def mask(self):
        return ((1 << self.width) - 1) << self.lsb


@dataclass(frozen=True)
class Register:
    name: str          # as in the C header, e.g. lane_control[3]
    address: int
    fields: tuple

    def field(self, name):
        for field in self.fields:
            if field.name == name:
                return field
        raise KeyError(f"{self.name} has no field {name}")


class RegisterMap:
    def __init__(self, source=SOURCE):
        source = Path(source)
        if not source.is_file():
            raise FileNotFoundError(f"register map {source} not found")
        compiler = RDLCompiler()
        try:
            compiler.compile_file(str(source))
            root = compiler.elaborate()
        except RDLCompileError as error:
            raise ValueError(f"register map {source} does not compile") from error
        self.registers = {}
        for node in root.top.descendants(unroll=True):
            if not isinstance(node, RegNode):
                continue
            name = node.get_path(hier_separator=".").split(".", 1)[1]
            fields = tuple(
                Field(field.inst_name, field.lsb, field.width, field.get_property("reset"),
                      field.is_sw_readable, field.is_sw_writable)
                for field in node.fields())
            self.registers[name] = Register(name, node.absolute_address, fields)
        self.by_address = {register.address: register for register in self.registers.values()}

    def __getitem__(self, name):
        return self.registers[name]

    def address(self, name, index=None):
        return self.registers[name if index is None else f"{name}[{index}]"].address

    def _register(self, name):
        if name in self.registers:
            return self.registers[name]
        if f"{name}[0]" in self.registers:
            return self.registers[f"{name}[0]"]
        raise KeyError(f"no register {name}")

    def get(self, name, field, value):
        item = self._register(name).field(field)
        return (value & item.mask) >> item.lsb

    def put(self, name, **fields):
        register = self._register(name)
        value = 0
        for field_name, field_value in fields.items():
            item = register.field(field_name)
            if not 0 <= field_value < (1 << item.width):
                raise ValueError(f"{name}.{field_name} = {field_value} does not fit {item.width} bits")
            value |= field_value << item.lsb
        return value

    def reset_value(self, name):
        """Reset value and the mask of the bits that have one."""
        value = mask = 0
        for field in self.registers[name].fields:
            if field.reset is not None and field.readable:
                value |= field.reset << field.lsb
                mask |= field.mask
        return value, mask
