"""A minimal bring-up in Python through the register port (the bench's own sequence beside the C training code):
the specification's four steps in order, each started by CMD and polled on STATUS."""
from model import regmap as R


async def train(bench, poll_ns=400, max_polls=200, stop_on_fail=False):
    """Returns [(step, status, cause)] and the word count at the end."""
    out = []
    for step in (1, 2, 3, 4):
        await bench.write(R.CMD, step)
        for _ in range(max_polls):
            await bench.wait_ns(poll_ns)
            st = await bench.read(R.STATUS)
            if not st & R.ST_BUSY:
                break
        cause = (st >> R.ST_CAUSE_SHIFT) & R.ST_CAUSE_MASK
        out.append((step, st, cause))
        if st & R.ST_FAIL and stop_on_fail:
            break
    return out
