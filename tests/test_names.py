"""Global names of the package"""

import builtins
import dis
import importlib
import inspect
import pkgutil
import types

import pytest

import dodrift

MODULES = sorted(info.name for info in pkgutil.walk_packages(dodrift.__path__, "dodrift.") if info.name != "dodrift.__main__")


def _functions(namespace, module, seen):
    """Every function defined at the top of a module or in its classes, once."""
    for value in vars(namespace).values():
        if isinstance(value, (staticmethod, classmethod)):
            value = value.__func__
        if isinstance(value, types.FunctionType) and id(value) not in seen:
            seen.add(id(value))
            yield value
        elif inspect.isclass(value) and value.__module__ == module.__name__ and id(value) not in seen:
            seen.add(id(value))
            yield from _functions(value, module, seen)


def _codes(code):
    yield code
    for constant in code.co_consts:
        if isinstance(constant, types.CodeType):
            yield from _codes(constant)


@pytest.mark.parametrize("name", MODULES)
def test_every_global_that_a_function_loads_exists(name):
    print(f"resolving the global names of {name}")
    module = importlib.import_module(name)
    missing = set()
    for function in _functions(module, module, set()):
        # Skip functions that a decorator wrote, such as a dataclass's __repr__
        if function.__module__ != name or function.__globals__ is not vars(module):
            continue
        for code in _codes(function.__code__):
            for instruction in dis.get_instructions(code):
                if instruction.opname in ("LOAD_GLOBAL", "LOAD_NAME") and not hasattr(builtins, instruction.argval) \
                        and instruction.argval not in vars(module):
                    missing.add(f"{function.__qualname__}: {instruction.argval}")
    assert not missing, sorted(missing)
