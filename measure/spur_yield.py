"""Spur yield over mismatch seeds"""

import math

SPUR_LIMIT_DBC = -55.0


def _tail_at_least(count, total, share):
    """P(X >= count) for X binomial in total draws of probability share."""
    if count <= 0:
        return 1.0
    if share <= 0:
        return 0.0
    if share >= 1:
        return 1.0
    log_share, log_rest = math.log(share), math.log1p(-share)
    terms = [math.lgamma(total + 1) - math.lgamma(k + 1) - math.lgamma(total - k + 1) + k * log_share
             + (total - k) * log_rest for k in range(count, total + 1)]
    peak = max(terms)
    return min(1.0, math.exp(peak) * sum(math.exp(term - peak) for term in terms))


def _solve(function, target):
    """The share in 0 to 1 at which a rising function of the share reaches the target, by bisection."""
    low, high = 0.0, 1.0
    for _ in range(100):
        middle = (low + high) / 2
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def binomial_interval(count, total, confidence=0.95):
    """Exact (Clopper-Pearson) interval of a share from count hits in total draws."""
    if isinstance(count, bool) or isinstance(total, bool) or not (isinstance(count, int) and isinstance(total, int)):
        raise ValueError(f"count {count!r} and total {total!r} must be whole numbers")
    if total < 1 or not 0 <= count <= total:
        raise ValueError(f"count {count} of {total} draws is not a share")
    if not 0 < confidence < 1:
        raise ValueError(f"confidence {confidence} lies outside 0 to 1")
    tail = (1 - confidence) / 2
    lower = 0.0 if count == 0 else _solve(lambda share: _tail_at_least(count, total, share), tail)
    upper = 1.0 if count == total else _solve(lambda share: _tail_at_least(count + 1, total, share), 1 - tail)
    return lower, upper


def summarize(rows, limit=SPUR_LIMIT_DBC):
    """Share of seeds whose half-rate spur lies above the limit, with its interval, and the worst seeds."""
    rows = list(rows)
    if not rows:
        raise ValueError("no seeds")
    # a tone whose bin is exactly empty reads -inf, which is no tone; anything else must be a number
    for row in rows:
        for name in ("half_rate_spur_dbc", "dnl_max_lsb", "image_tone_dbc"):
            value = float(row[name])
            if math.isnan(value) or value == math.inf or (name == "dnl_max_lsb" and not math.isfinite(value)):
                raise ValueError(f"seed {row['seed']}: {name} is not a number")
    seeds = [row["seed"] for row in rows]
    if len(set(seeds)) != len(seeds):
        raise ValueError("a seed is given twice")
    above = sum(row["half_rate_spur_dbc"] > limit for row in rows)
    spur = max(rows, key=lambda row: (row["half_rate_spur_dbc"], -row["seed"]))
    dnl = max(rows, key=lambda row: (row["dnl_max_lsb"], -row["seed"]))
    image = max(rows, key=lambda row: (row["image_tone_dbc"], -row["seed"]))
    return {"seeds": len(rows), "above": above, "share": above / len(rows),
            "interval": binomial_interval(above, len(rows)),
            "worst_spur_dbc": spur["half_rate_spur_dbc"], "worst_spur_seed": spur["seed"],
            "worst_spur_trim": (spur["cal_trim_a"], spur["cal_trim_b"]),
            "worst_dnl_lsb": dnl["dnl_max_lsb"], "worst_dnl_seed": dnl["seed"],
            "worst_image_dbc": image["image_tone_dbc"], "worst_image_seed": image["seed"]}
