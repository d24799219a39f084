"""Auto-adjusting hybrid quantum genetic algorithm (AHQGA) for the amplifier sizing.

Each design variable is a string of qubits. Every generation we measure the
quantum population into bit strings, decode and score them, rotate every
chromosome towards the best one found so far, then apply tournament selection,
quantum crossover and Pauli-X mutation. The method follows "An Auto-Adjusting
Hybrid Quantum Genetic Algorithm-Spectre Platform for the Multi-objective
Optimization of Analog Circuit Sizing", sections 3.1 to 3.8.
"""

import dataclasses
import math

import numpy as np

SCALES = ("linear", "log")
MAX_BITS = 52


@dataclasses.dataclass(frozen=True)
class Variable:
    name: str
    lower: float
    upper: float
    bits: int
    scale: str = "linear"

    def __post_init__(self):
        if not (math.isfinite(self.lower) and math.isfinite(self.upper)) or self.upper <= self.lower:
            raise ValueError(f"{self.name}: bounds [{self.lower}, {self.upper}] are not an interval")
        if not 1 <= self.bits <= MAX_BITS:
            raise ValueError(f"{self.name}: {self.bits} bits, expected 1 to {MAX_BITS}")
        if self.scale not in SCALES:
            raise ValueError(f"{self.name}: scale {self.scale!r}, expected one of {SCALES}")
        if self.scale == "log" and self.lower <= 0:
            raise ValueError(f"{self.name}: a log scale needs a positive lower bound")


@dataclasses.dataclass(frozen=True)
class Settings:
    population: int = 16
    generations: int = 100
    crossover_rate: float = 0.8
    mutation_rate: float = 0.05
    dtheta0: float = 0.005 * math.pi
    tournament: int = 2
    seed: int = 1

    def __post_init__(self):
        if self.population < 2:
            raise ValueError("population must be at least 2")
        if self.generations < 1:
            raise ValueError("generations must be at least 1")
        if not 1 <= self.tournament <= self.population:
            raise ValueError("tournament size must be between 1 and the population")
        for name in ("crossover_rate", "mutation_rate"):
            if not 0.0 <= getattr(self, name) <= 1.0:
                raise ValueError(f"{name} must lie in [0, 1]")
        if not 0.0 < self.dtheta0 <= math.pi / 2:
            raise ValueError("dtheta0 must lie in (0, pi/2]")


# Set-up

def hadamard_start(rng, population, genes):
    """Amplitudes after H|0> and a random rotation theta in (0, pi/2] per gene."""
    alpha = np.full((population, genes), 1.0 / math.sqrt(2.0))
    beta = alpha.copy()

    # uniform() draws from [0, pi/2), so we mirror it to get (0, pi/2] as the set-up asks.
    theta = math.pi / 2 - rng.uniform(0.0, math.pi / 2, size=(population, genes))

    # Note that this leaves |alpha|^2 = (1 - sin 2 theta) / 2, between 0 and 0.5 and 0.18 on
    # average, so the first generations lean towards 1 bits and hence towards the upper bounds.
    return rotate(alpha, beta, theta)


def rotate(alpha, beta, angle):
    """Rotation gate of the update step: a positive angle turns |0> towards |1>."""
    cos, sin = np.cos(angle), np.sin(angle)
    return cos * alpha - sin * beta, sin * alpha + cos * beta


# Measurement

def measure(rng, alpha):
    """Collapse every gene: 0 when a fresh p in [0, 1) is at most |alpha|^2, else 1."""
    p = rng.random(np.shape(alpha))
    return np.where(p <= np.abs(alpha) ** 2, 0, 1).astype(np.uint8)


# Decoding

def decode_value(bits, variable):
    """Map one bit string to a value. The first bit is the most significant."""
    bits = np.asarray(bits, dtype=np.int64)
    if bits.shape != (variable.bits,):
        raise ValueError(f"{variable.name}: {bits.size} bits, expected {variable.bits}")
    weights = 2.0 ** np.arange(variable.bits - 1, -1, -1)
    fraction = float(bits @ weights) / 2.0 ** variable.bits

    if variable.scale == "log":
        low, high = math.log(variable.lower), math.log(variable.upper)
        return math.exp(low + fraction * (high - low))
    return variable.lower + fraction * (variable.upper - variable.lower)


def decode(chromosome, variables):
    values = {}
    start = 0
    for variable in variables:
        values[variable.name] = decode_value(chromosome[start:start + variable.bits], variable)
        start += variable.bits
    if start != len(chromosome):
        raise ValueError(f"chromosome has {len(chromosome)} genes, variables need {start}")
    return values


# Rotation towards the best

def rotation_sign(current_bit, best_bit, current_at_least_best):
    """Look-up table: +1 turns the gene towards 1, -1 towards 0, 0 leaves it."""
    if current_at_least_best:
        return 0
    if current_bit == 0 and best_bit == 1:
        return 1
    if current_bit == 1 and best_bit == 0:
        return -1
    return 0


def adaptive_angle(current_fitness, best_fitness, dtheta0):
    """Rotation angle, larger the further the chromosome is from the best fitness."""
    # With no feasible design yet the ratio is undefined, and there is nothing to steer towards.
    if best_fitness <= 0.0:
        return 0.0
    return (1.0 - current_fitness / best_fitness) * dtheta0


def rotate_towards(alpha, beta, bits, fitness, best_bits, best_fitness, dtheta0):
    """Rotate one chromosome's genes by the look-up table and the adaptive angle."""
    at_least_best = fitness >= best_fitness
    signs = np.array([rotation_sign(int(c), int(b), at_least_best)
                      for c, b in zip(bits, best_bits)], dtype=float)
    magnitude = adaptive_angle(fitness, best_fitness, dtheta0)
    if magnitude == 0.0 or not signs.any():
        return alpha.copy(), beta.copy()

    # The table's +dtheta means "more likely to measure 1". A gene whose alpha and beta
    # differ in sign sits in the second or fourth quadrant, where the same matrix turns it
    # the other way, so we flip the angle there. The step also stops on the axis so that
    # a gene never overshoots past certainty and turns back.
    quadrant = np.where(alpha * beta < 0.0, -1.0, 1.0)
    towards_one = np.arctan2(np.abs(beta), np.abs(alpha))
    room = np.where(signs > 0, math.pi / 2 - towards_one, towards_one)
    angle = signs * quadrant * np.minimum(magnitude, room)
    return rotate(alpha, beta, angle)


# Selection, crossover, mutation

def tournament(rng, fitness, size):
    """Indices of the winners of one tournament per population slot."""
    fitness = np.asarray(fitness, dtype=float)
    count = fitness.size
    winners = np.empty(count, dtype=np.int64)
    for slot in range(count):
        entrants = rng.choice(count, size=size, replace=False)
        winners[slot] = entrants[np.argmax(fitness[entrants])]
    return winners


def crossover(rng, alpha, beta, rate):
    """Pair chromosomes at random and swap their qubit tails after a random gene."""
    alpha, beta = alpha.copy(), beta.copy()
    population, genes = alpha.shape
    if genes < 2:
        return alpha, beta
    order = rng.permutation(population)
    for first, second in zip(order[0::2], order[1::2]):
        if rng.random() >= rate:
            continue
        cut = rng.integers(1, genes)
        swap_tails(alpha, beta, first, second, cut)
    return alpha, beta


def swap_tails(alpha, beta, first, second, cut):
    for amplitude in (alpha, beta):
        tail = amplitude[first, cut:].copy()
        amplitude[first, cut:] = amplitude[second, cut:]
        amplitude[second, cut:] = tail


def mutate(rng, alpha, beta, rate):
    """Pauli-X on one random gene of each chromosome picked with the mutation rate."""
    alpha, beta = alpha.copy(), beta.copy()
    population, genes = alpha.shape
    for chromosome in range(population):
        if rng.random() >= rate:
            continue
        gene = rng.integers(genes)
        alpha[chromosome, gene], beta[chromosome, gene] = beta[chromosome, gene], alpha[chromosome, gene]
    return alpha, beta


# Search

@dataclasses.dataclass
class Best:
    fitness: float
    bits: np.ndarray
    values: dict
    generation: int
    index: int


class AHQGA:
    """Ask for a generation of designs, tell their fitness, repeat.

    The best measured chromosome is held outside the population (elitism). It is the
    rotation target and the result, so the best fitness never drops between generations.
    """

    def __init__(self, variables, settings):
        self.variables = list(variables)
        if not self.variables:
            raise ValueError("no design variables")
        names = [variable.name for variable in self.variables]
        if len(set(names)) != len(names):
            raise ValueError("design variable names repeat")
        self.settings = settings
        self.genes = sum(variable.bits for variable in self.variables)
        self.rng = np.random.default_rng(settings.seed)
        self.alpha, self.beta = hadamard_start(self.rng, settings.population, self.genes)
        self.generation = 0
        self.bits = None
        self.best = None

    def ask(self):
        if self.bits is not None:
            raise RuntimeError("the last generation has not been scored")
        if self.generation >= self.settings.generations:
            raise RuntimeError("all generations have run")
        self.bits = measure(self.rng, self.alpha)
        return [decode(chromosome, self.variables) for chromosome in self.bits]

    def tell(self, fitness):
        if self.bits is None:
            raise RuntimeError("no generation was asked for")
        fitness = np.asarray(fitness, dtype=float)
        if fitness.shape != (self.settings.population,):
            raise ValueError(f"{fitness.size} fitness values for a population of {self.settings.population}")
        if not np.all(np.isfinite(fitness)) or np.any(fitness < 0.0):
            raise ValueError("fitness values must be finite and not negative")

        # Elitism
        leader = int(np.argmax(fitness))
        if self.best is None or fitness[leader] > self.best.fitness:
            self.best = Best(float(fitness[leader]), self.bits[leader].copy(),
                             decode(self.bits[leader], self.variables), self.generation, leader)

        # Rotation
        alpha, beta = np.empty_like(self.alpha), np.empty_like(self.beta)
        for index in range(self.settings.population):
            alpha[index], beta[index] = rotate_towards(
                self.alpha[index], self.beta[index], self.bits[index], fitness[index],
                self.best.bits, self.best.fitness, self.settings.dtheta0)

        # Selection, crossover, mutation
        winners = tournament(self.rng, fitness, self.settings.tournament)
        alpha, beta = alpha[winners], beta[winners]
        alpha, beta = crossover(self.rng, alpha, beta, self.settings.crossover_rate)
        self.alpha, self.beta = mutate(self.rng, alpha, beta, self.settings.mutation_rate)

        self.bits = None
        self.generation += 1
        return self.best

    def run(self, score):
        """Run every generation with score(list of value dicts) -> list of fitness."""
        while self.generation < self.settings.generations:
            self.tell(score(self.ask()))
        return self.best
