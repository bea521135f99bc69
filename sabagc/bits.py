"""Bit comparison after the demux, with the lane's latency unknown."""

from dataclasses import dataclass


class CompareError(ValueError):
    pass


@dataclass
class Comparison:
    offset: int      # received index of the first sent bit
    bits: int        # bits compared
    errors: int

    @property
    def locked(self):
        """A quarter of the bits wrong or more is no alignment at all."""
        return self.errors * 4 < self.bits


def bytes_to_bits(words, width=8):
    """Demux words to a serial stream, bit 0 of each word the oldest."""
    stream = []
    for word in words:
        if not 0 <= word < 1 << width:
            raise CompareError(f"word {word} does not fit {width} bits")
        stream += [(word >> bit) & 1 for bit in range(width)]
    return stream


def compare(received, sent, least_bits):
    """Search every alignment of the sent bits within the received stream.

    Only alignments that compare at least least_bits are tried. The one with
    the fewest errors is returned, and its locked flag says whether it
    matches at all. With no alignment that long, it raises.
    """
    for name, stream in (("received", received), ("sent", sent)):
        if any(bit not in (0, 1) for bit in stream):
            raise CompareError(f"the {name} stream holds values other than 0 and 1")
    if least_bits < 1:
        raise CompareError("least_bits must be 1 or more")
    best = None
    for offset in range(-len(sent) + 1, len(received)):
        first, last = max(0, offset), min(len(received), offset + len(sent))
        count = last - first
        if count < least_bits:
            continue
        errors = sum(received[index] != sent[index - offset] for index in range(first, last))
        if best is None or errors < best.errors or errors == best.errors and count > best.bits:
            best = Comparison(offset, count, errors)
    if best is None:
        raise CompareError(f"{len(received)} received and {len(sent)} sent bits never overlap by {least_bits}")
    return best
