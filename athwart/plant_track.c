#include <math.h>
#include <string.h>

#define WORD_BITS 128
#define SLOTS 8
#define SLOT_BITS 16
#define HISTORY (3 * WORD_BITS)
#define WORD_BYTES ((WORD_BITS + SLOTS + 7) / 8)

enum {
    NOMINAL, AMPLITUDE, TURN, DETECTOR, LAG, HALF_RATE, CENTRE, LATE_HZ, EARLY_HZ
};

enum {
    ERRORS, RISING, FALLING, RISING_ONES, FALLING_ONES
};

/* data and edge hold three words of samples, oldest first, and the word
   sent is the middle one: data bit k at word bit k, then the edge sample of
   slot s at bit 128 + s. places[s & 1] is the bit before that edge, counted
   from the first bit of slot s - 1. counts takes the decimated edges at
   transitions: rising, falling, rising ones, falling ones. */
void pack_word(const unsigned char *data, const unsigned char *edge, const long *places, unsigned char *word,
               long *counts)
{
    for (int byte = 0; byte < WORD_BYTES; byte++)
        word[byte] = 0;
    for (int k = 0; k < WORD_BITS; k++)
        word[k >> 3] |= (unsigned char)((data[WORD_BITS + k] & 1) << (k & 7));
    for (int slot = 0; slot < SLOTS; slot++) {
        long k = WORD_BITS + SLOT_BITS * (slot - 1) + places[slot & 1];
        int left = data[k] & 1, middle = edge[k] & 1, right = data[k + 1] & 1;
        int bit = WORD_BITS + slot;
        word[bit >> 3] |= (unsigned char)(middle << (bit & 7));
        if (left != right) {
            counts[right ? 0 : 1] += 1;
            counts[right ? 2 : 3] += middle;
        }
    }
}

/* Moves the two later words of the history one word back, so the newest
   word can be written into the last. */
void age_history(unsigned char *data, unsigned char *edge)
{
    memmove(data, data + WORD_BITS, 2 * WORD_BITS);
    memmove(edge, edge + WORD_BITS, 2 * WORD_BITS);
}

/* The sums keep the order of the Python loop that this replaced, whose
   words it matched bit for bit. The word's samples go into the newest word
   of the history and the word before it is packed. Returns 0, or -1 when a
   sample leaves the block of bits. */
int track_word(const double *settings, long sample, long latency, double *position,
               const double *edge_times, const double *data_times, const signed char *moving,
               const unsigned char *sent, long block_bits,
               const double *jitter, long *jitter_left, const double *walk, long *walk_left,
               signed char *votes, unsigned char *history_data, unsigned char *history_edge, const long *places,
               long *counts, unsigned char *word, long *slot_counts)
{
    unsigned char *data = history_data + 2 * WORD_BITS;
    unsigned char *edge = history_edge + 2 * WORD_BITS;
    const double step[3] = {0.0, settings[LATE_HZ], settings[EARLY_HZ]};
    const double centre = settings[CENTRE];
    double here = *position;
    long left = *jitter_left;
    long walked = walk ? *walk_left : 0;

    if (left < 2 * WORD_BITS || (walk && walked < WORD_BITS))
        return -1;
    age_history(history_data, history_edge);
    for (int count = ERRORS; count <= FALLING_ONES; count++)
        counts[count] = 0;
    for (long k = 0; k < WORD_BITS; k++) {
        int vote = votes[k];
        double ring = settings[NOMINAL] + settings[AMPLITUDE] * sin(settings[TURN] * (double)(sample + k))
                      + step[vote < 0 ? 2 : vote];
        double edge_jitter = jitter[--left];
        double data_jitter = jitter[--left];

        /* edge sample at the boundary whose crossings lie nearest */
        long boundary = (long)(here - centre + 0.5);
        if (boundary < 0 || boundary + 1 >= block_bits)
            return -1;
        double phase = here - (double)boundary;
        int right = sent[boundary + 1];
        int direction = moving[boundary];
        if (direction) {
            double crossing = edge_times[boundary];
            int late;
            if (phase + edge_jitter > crossing) {
                edge[k] = (unsigned char)right;
                late = 1;
            } else {
                edge[k] = (unsigned char)(1 - right);
                late = 0;
            }
            counts[direction > 0 ? RISING : FALLING] += 1;
            counts[direction > 0 ? RISING_ONES : FALLING_ONES] += edge[k];
            if (settings[DETECTOR] != 0.0)
                late = phase - settings[DETECTOR] + edge_jitter > crossing;
            votes[k + latency] = late ? 1 : -1;
        } else {
            edge[k] = (unsigned char)right;
        }

        /* data sample between its own two crossings */
        double instant = here - settings[LAG] + data_jitter;
        long bit = (long)(instant - centre);
        if (bit < 0 || bit + 2 >= block_bits)
            return -1;
        int value;
        if (instant - (double)bit < data_times[bit])
            value = sent[bit];
        else if (instant - (double)bit - 1.0 > data_times[bit + 1])
            value = sent[bit + 2];
        else
            value = sent[bit + 1];
        if (value != sent[bit + 1])
            counts[ERRORS] += 1;
        data[k] = (unsigned char)value;

        here += settings[HALF_RATE] / ring;
        if (walk)
            here += walk[--walked];
    }
    /* votes still on their way lead the next word */
    for (long k = 0; k < WORD_BITS + latency; k++)
        votes[k] = k < latency ? votes[WORD_BITS + k] : 0;
    *position = here;
    *jitter_left = left;
    if (walk)
        *walk_left = walked;
    pack_word(history_data, history_edge, places, word, slot_counts);
    return 0;
}

/* PRBS bits after the register's order seed bits, oldest first, each the sum
   of the bits order and tap places before it. */
void prbs_fill(unsigned char *bits, long order, long tap, long count)
{
    for (long n = order; n < order + count; n++)
        bits[n] = bits[n - order] ^ bits[n - tap];
}
