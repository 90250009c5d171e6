from dataclasses import dataclass, field

BITS = 5
TARGET_MHZ = 30.0


@dataclass
class Search:
    code: int
    f0_mhz: float
    results: dict = field(default_factory=dict)  # code -> measurement
    crossed: bool = True


def search_code(measure, key=float, target_mhz=TARGET_MHZ, bits=BITS):
    """Successive approximation of the trim code, nearest to target_mhz.

    measure(code) runs one measurement and key(result) gives its f0 in MHz.
    Bits are kept from the MSB down while f0 stays at or under the target,
    then the last kept code k and k + 1 are compared.
    """
    results = {}

    def f0(code):
        if code not in results:
            results[code] = measure(code)
        return key(results[code])

    top = (1 << bits) - 1
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if f0(trial) <= target_mhz:
            code = trial

    # last kept code against the next one
    if code < top and abs(f0(code + 1) - target_mhz) < abs(f0(code) - target_mhz):
        code += 1

    crossed = not ((code == 0 and f0(0) > target_mhz)
                   or (code == top and f0(top) < target_mhz))
    return Search(code=code, f0_mhz=f0(code), results=results, crossed=crossed)
