"""Trip search by single-step transients"""


class SearchError(RuntimeError):
    pass


def find_trip(trips, predicted, bracket=4.0, resolution=0.25, limit=16):
    """Lowest step that trips, bracketed around a prediction and halved.

    trips(step) runs one transient and says whether the output rose. The
    bracket moves by its own width, doubling at each move, until it holds the
    trip, then halves until it is no wider than the resolution. Returns
    (trip, transients).
    """
    count = 0

    def run(step):
        nonlocal count
        if count >= limit:
            raise SearchError(f"no trip found in {limit} transients")
        count += 1
        return bool(trips(step))

    low, high = predicted - bracket, predicted + bracket
    width = high - low

    # Move the bracket up until its top trips
    low_known = False
    while not run(high):
        width *= 2
        low, high, low_known = high, high + width, True

    # Move it down until its bottom does not
    if not low_known:
        while run(low):
            width *= 2
            low, high = low - width, low

    # Halve
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if run(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high), count
