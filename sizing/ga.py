from dataclasses import dataclass, field

import numpy as np


@dataclass
class Settings:
    population: int = 40
    generations: int = 25
    elite: int = 2
    tournament: int = 3
    crossover_rate: float = 0.8
    mutation_rate: float = 0.1  # per gene
    nonuniform_shape: float = 3.0


@dataclass
class Result:
    genes: np.ndarray
    cost: float
    population: np.ndarray
    costs: np.ndarray
    history: list = field(default_factory=list)  # (generation, best cost, failures)
    evaluations: int = 0


def _checked(costs, count):
    costs = np.asarray(costs, dtype=float)
    if costs.shape != (count,):
        raise ValueError(f"cost function returned shape {costs.shape}, expected ({count},)")

    # A failed candidate must come back as +inf, never as NaN or a finite stand-in.
    if np.any(np.isnan(costs)) or np.any(costs == -np.inf):
        raise ValueError("cost function returned NaN or -inf")
    return costs


# SELECTION
# The operators follow Simulation-Based Evolutionary Heuristic to Sizing Analog
# Integrated Circuits (section 3): arithmetic and heuristic crossover side by side, and
# uniform with non-uniform mutation. Tournament selection replaces its normalised
# geometric selection because it needs only the order of the costs, and failed
# candidates at +inf then need no special case.

def _tournament(rng, costs, size):
    entrants = rng.choice(len(costs), size=size, replace=False)
    return entrants[np.argmin(costs[entrants])]


# CROSSOVER

def _arithmetic(rng, first, second):
    weight = rng.random()
    return [weight * first + (1.0 - weight) * second,
            (1.0 - weight) * first + weight * second]


def _heuristic(rng, better, worse, lower, upper):
    # Extrapolations past the bounds are clipped rather than retried, because many
    # sizes want to sit on a bound (minimum length, minimum width).
    return [np.clip(better + rng.random() * (better - worse), lower, upper)]


# MUTATION

def _mutate(rng, child, lower, upper, settings, progress):
    child = child.copy()
    for index in np.flatnonzero(rng.random(len(child)) < settings.mutation_rate):
        if rng.random() < 0.5:
            child[index] = rng.uniform(lower[index], upper[index])
            continue

        # Non-uniform step, shrinking as the run approaches its last generation
        shrink = 1.0 - rng.random() ** ((1.0 - progress) ** settings.nonuniform_shape)
        if rng.random() < 0.5:
            child[index] += (upper[index] - child[index]) * shrink
        else:
            child[index] -= (child[index] - lower[index]) * shrink
    return np.clip(child, lower, upper)


def _offspring(rng, population, costs, lower, upper, settings, progress, count):
    children = []
    while len(children) < count:
        first = _tournament(rng, costs, settings.tournament)
        second = _tournament(rng, costs, settings.tournament)
        if rng.random() >= settings.crossover_rate:
            pair = [population[first], population[second]]
        elif rng.random() < 0.5:
            pair = _arithmetic(rng, population[first], population[second])
        else:
            if costs[second] < costs[first]:
                first, second = second, first
            pair = _heuristic(rng, population[first], population[second], lower, upper)
        children += [_mutate(rng, child, lower, upper, settings, progress) for child in pair]
    return np.array(children[:count])


def search(evaluate, lower, upper, seed, settings=None, report=None):
    """Minimise evaluate(array of candidates) -> costs, with +inf for failed candidates."""
    settings = settings or Settings()
    lower = np.asarray(lower, dtype=float)
    upper = np.asarray(upper, dtype=float)
    if lower.shape != upper.shape or np.any(lower >= upper):
        raise ValueError("every lower bound must be below its upper bound")
    if not (0 <= settings.elite < settings.population and settings.tournament <= settings.population):
        raise ValueError("elite and tournament must be smaller than the population")
    rng = np.random.default_rng(seed)

    # INITIAL POPULATION
    population = lower + rng.random((settings.population, len(lower))) * (upper - lower)
    costs = _checked(evaluate(population), settings.population)
    evaluations = settings.population
    history = [(0, float(costs.min()), int(np.isinf(costs).sum()))]
    if report:
        report(0, population, costs)

    # GENERATIONS
    for generation in range(1, settings.generations + 1):
        order = np.argsort(costs, kind="stable")
        elite = order[:settings.elite]
        count = settings.population - settings.elite
        progress = generation / settings.generations
        children = _offspring(rng, population, costs, lower, upper, settings, progress, count)
        child_costs = _checked(evaluate(children), count)
        evaluations += count

        population = np.vstack([population[elite], children])
        costs = np.concatenate([costs[elite], child_costs])
        history.append((generation, float(costs.min()), int(np.isinf(child_costs).sum())))
        if report:
            report(generation, population, costs)

    best = int(np.argmin(costs))
    return Result(genes=population[best].copy(), cost=float(costs[best]), population=population,
                  costs=costs, history=history, evaluations=evaluations)
