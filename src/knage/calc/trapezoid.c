/* Pad driver into a board ladder, fixed-step trapezoidal */

#include <math.h>
#include <stddef.h>

#define TABLES 4
#define MAX_NODES 21
#define NEWTON_LIMIT 60
#define BISECTIONS 200
#define TOLERANCE 1e-9

enum { PULLUP, PULLDOWN, GND_CLAMP, POWER_CLAMP };
enum { DONE, NO_CROSSING, NO_CONVERGENCE, BAD_INPUT };

typedef struct {
    int rows;
    const double *voltage;
    const double *current;
    int last;
} table;

typedef struct {
    table tables[TABLES];
    double vcc;
} driver;

/* Linear between rows, on the slope of the last two rows past either end; the search starts at the row
   found last, since the pin moves little from one call to the next */
static double lookup(table *entry, double at, double *slope)
{
    int rows = entry->rows, low = entry->last;
    const double *v = entry->voltage, *i = entry->current;

    if (rows < 2) {
        *slope = 0.0;
        return 0.0;
    }
    while (low > 0 && at < v[low])
        low--;
    while (low < rows - 2 && at >= v[low + 1])
        low++;
    entry->last = low;
    *slope = (i[low + 1] - i[low]) / (v[low + 1] - v[low]);
    return i[low] + (at - v[low]) * *slope;
}

/* Ku or Kd at a time, held past either end; the search starts at the row found last */
static double sample(const double *time, const double *value, int rows, int *last, double at)
{
    int low = *last;

    if (at <= time[0])
        return value[0];
    if (at >= time[rows - 1])
        return value[rows - 1];
    while (low > 0 && at < time[low])
        low--;
    while (low < rows - 2 && at >= time[low + 1])
        low++;
    *last = low;
    return value[low] + (at - time[low]) * (value[low + 1] - value[low]) / (time[low + 1] - time[low]);
}

/* Current into the pin and its derivative in the pin voltage */
static double pin_current(driver *pad, double ku, double kd, double pin, double *conductance)
{
    double below = pad->vcc - pin, slope, total = 0.0;

    *conductance = 0.0;
    total += ku * lookup(&pad->tables[PULLUP], below, &slope);
    *conductance -= ku * slope;
    total += kd * lookup(&pad->tables[PULLDOWN], pin, &slope);
    *conductance += kd * slope;
    total += lookup(&pad->tables[GND_CLAMP], pin, &slope);
    *conductance += slope;
    total += lookup(&pad->tables[POWER_CLAMP], below, &slope);
    *conductance -= slope;
    return total;
}

/* Root of x - target + weight * I(x) = 0: Newton, then bisection where Newton stalls */
static int solve_pin(driver *pad, double ku, double kd, double target, double weight, double guess,
                     double *root)
{
    double x = guess, conductance, low, high, f_low, f_high;
    int count;

    for (count = 0; count < NEWTON_LIMIT; count++) {
        double current = pin_current(pad, ku, kd, x, &conductance);
        double f = x - target + weight * current, slope = 1.0 + weight * conductance, change;
        if (!(slope > 0.0))
            break;
        change = -f / slope;
        if (change > pad->vcc)
            change = pad->vcc;
        if (change < -pad->vcc)
            change = -pad->vcc;
        x += change;
        if (fabs(change) < TOLERANCE) {
            *root = x;
            return DONE;
        }
    }

    low = -2.0 * pad->vcc;
    high = 3.0 * pad->vcc;
    f_low = low - target + weight * pin_current(pad, ku, kd, low, &conductance);
    f_high = high - target + weight * pin_current(pad, ku, kd, high, &conductance);
    if (!(f_low < 0.0 && f_high > 0.0))
        return NO_CONVERGENCE;
    for (count = 0; count < BISECTIONS && high - low > TOLERANCE; count++) {
        double middle = 0.5 * (low + high);
        double f = middle - target + weight * pin_current(pad, ku, kd, middle, &conductance);
        if (f < 0.0)
            low = middle;
        else
            high = middle;
    }
    *root = 0.5 * (low + high);
    return DONE;
}

/* First crossing of level in the edge's sense inside one step, linearly interpolated */
static int crossed(double before, double after, double level, int rising)
{
    return rising ? (before < level && after >= level) : (before > level && after <= level);
}

static double when(double time, double step, double before, double after, double level)
{
    return time + step * (level - before) / (after - before);
}

/*
 * nodes: 1 for a C load, sections + 1 for a ladder; capacitance per node, node 0 the pad with C_comp;
 * conductance per section, between node k and k + 1. ku and kd: rows of a PWL against time from the
 * c2p crossing. levels: output threshold, then the slew threshold met first and the one met last.
 * found: the three crossing times. pad: the pad voltage per step, or NULL.
 */
int knage_trapezoid(int nodes, const double *capacitance, const double *conductance, double step, int steps,
                    int samples, const double *times, const double *ku, const double *kd, const int *rows, const double *voltage,
                    const double *current, double vcc, const double *levels, int rising, double *found,
                    double *pad, int *used)
{
    driver own;
    double diagonal[MAX_NODES], upper[MAX_NODES], weight[MAX_NODES], v[MAX_NODES], rhs[MAX_NODES];
    double pin, history, conductance_unused, time = 0.0, up, down;
    int k, n, offset = 0, have[3] = {0, 0, 0}, last = 0;

    if (nodes < 1 || nodes > MAX_NODES || steps < 1 || samples < 2 || !(step > 0.0))
        return BAD_INPUT;
    for (k = 0; k < TABLES; k++) {
        own.tables[k].rows = rows[k];
        own.tables[k].voltage = voltage + offset;
        own.tables[k].current = current + offset;
        own.tables[k].last = 0;
        offset += rows[k];
    }
    own.vcc = vcc;

    /* Factor (C/h + G/2) once, Thomas elimination */
    for (k = 0; k < nodes; k++) {
        double left = k > 0 ? conductance[k - 1] : 0.0, right = k < nodes - 1 ? conductance[k] : 0.0;
        diagonal[k] = capacitance[k] / step + 0.5 * (left + right);
        upper[k] = k < nodes - 1 ? -0.5 * right : 0.0;
    }
    for (k = 1; k < nodes; k++) {
        double factor = upper[k - 1] / diagonal[k - 1];
        diagonal[k] -= factor * upper[k - 1];
    }

    /* Response of every node to a unit current out of the pad */
    for (k = 0; k < nodes; k++)
        weight[k] = k == 0 ? 1.0 : 0.0;
    for (k = 1; k < nodes; k++)
        weight[k] -= upper[k - 1] / diagonal[k - 1] * weight[k - 1];
    weight[nodes - 1] /= diagonal[nodes - 1];
    for (k = nodes - 2; k >= 0; k--)
        weight[k] = (weight[k] - upper[k] * weight[k + 1]) / diagonal[k];

    /* DC start: the pin current alone is zero, the ladder at the pad voltage */
    up = sample(times, ku, samples, &last, 0.0);
    down = sample(times, kd, samples, &last, 0.0);
    if (solve_pin(&own, up, down, 0.0, 1e12, rising ? 0.0 : vcc, &pin) != DONE)
        return NO_CONVERGENCE;
    for (k = 0; k < nodes; k++)
        v[k] = pin;
    history = pin_current(&own, up, down, pin, &conductance_unused);
    if (pad)
        pad[0] = pin;

    for (n = 1; n <= steps; n++) {
        double before = v[0], target;

        /* Right side (C/h - G/2) v less half the last pin current */
        for (k = 0; k < nodes; k++) {
            double flow = 0.0;
            if (k > 0)
                flow += conductance[k - 1] * (v[k] - v[k - 1]);
            if (k < nodes - 1)
                flow += conductance[k] * (v[k] - v[k + 1]);
            rhs[k] = capacitance[k] / step * v[k] - 0.5 * flow;
        }
        rhs[0] -= 0.5 * history;
        for (k = 1; k < nodes; k++)
            rhs[k] -= upper[k - 1] / diagonal[k - 1] * rhs[k - 1];
        rhs[nodes - 1] /= diagonal[nodes - 1];
        for (k = nodes - 2; k >= 0; k--)
            rhs[k] = (rhs[k] - upper[k] * rhs[k + 1]) / diagonal[k];

        /* Newton on the pad node alone; the ladder follows linearly */
        target = rhs[0];
        up = sample(times, ku, samples, &last, n * step);
        down = sample(times, kd, samples, &last, n * step);
        if (solve_pin(&own, up, down, target, 0.5 * weight[0], before, &pin) != DONE) {
            *used = n;
            return NO_CONVERGENCE;
        }
        history = pin_current(&own, up, down, pin, &conductance_unused);
        for (k = 0; k < nodes; k++)
            v[k] = rhs[k] - 0.5 * history * weight[k];
        v[0] = pin;
        if (pad)
            pad[n] = pin;

        /* Crossings, the last slew threshold after the first */
        if (!have[0] && crossed(before, pin, levels[0], rising)) {
            found[0] = when(time, step, before, pin, levels[0]);
            have[0] = 1;
        }
        if (!have[1] && crossed(before, pin, levels[1], rising)) {
            found[1] = when(time, step, before, pin, levels[1]);
            have[1] = 1;
        }
        if (have[1] && !have[2] && crossed(before, pin, levels[2], rising)) {
            found[2] = when(time, step, before, pin, levels[2]);
            have[2] = 1;
        }
        time = n * step;
        if (have[0] && have[2]) {
            *used = n;
            return DONE;
        }
    }
    *used = steps;
    return NO_CROSSING;
}
